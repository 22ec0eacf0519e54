"""Cases that the harness runs inside Icarus"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.utils import get_sim_time

from sievephase.cosim import Settings

from .harness import LoopCosimPorts, close_loop
from .plant import Plant

# Lead time from the present simulation time to a case's first ref edge
LEAD_S = 1e-9


@cocotb.test()
async def run_cases(dut):
    """Each case starts from reset, with its own plant and registers"""
    job = json.loads(Path(os.environ["MODEL_JOB"]).read_text())
    results = []
    for number, case in enumerate(job["cases"]):
        settings = Settings(**case["settings"])
        ports = LoopCosimPorts(settings)
        start = get_sim_time("ps") * 1e-12 + LEAD_S
        plant = Plant.from_description(case["plant"], case["ref_hz"], settings.preset_coarse,
                                       settings.preset_fine, first_ref_s=start)

        # place fb so that its first edge after the release lags ref by the start error
        reset_cycles = case["reset_cycles"]
        plant.place_fb(plant.ref_edge(reset_cycles + 1) + case["start_error_s"], reset_cycles)
        record = await close_loop(dut, plant, ports, case["cycles"], reset_cycles)
        result = record.to_dict()
        result["hits"] = plant.hits
        results.append(result)
        dut._log.info("case %d: %d cycles, last error %.3g s" % (number, case["cycles"],
                                                                 record.error_s[-1]))
    Path(os.environ["MODEL_RESULTS"]).write_text(json.dumps(results) + "\n")
