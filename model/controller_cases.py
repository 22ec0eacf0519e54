"""Controller cases that run inside Icarus"""

import json
import os
from pathlib import Path

import cocotb
from cocotb.utils import get_sim_time

from .controller import ControllerPlant, ControllerPorts, Driver, RESET_BAND, RESET_FINE

# Lead time from the present simulation time to a case's first ref edge
LEAD_S = 1e-9


@cocotb.test()
async def run_cases(dut):
    """Each case starts with rst_n low, with its own plant, reference and steps"""
    job = json.loads(Path(os.environ["MODEL_JOB"]).read_text())
    results = []
    ports = ControllerPorts()
    for case in job["cases"]:
        start = get_sim_time("ps") * 1e-12 + LEAD_S
        plant = ControllerPlant.from_description(case["plant"], case["ref_hz"], RESET_BAND,
                                                 RESET_FINE, first_ref_s=start)
        if case["temperature"] is not None:
            plant.fixed_temperature = case["temperature"]
        driver = Driver(dut, plant, ports, case["restart_indices"], start)
        await driver.start()
        dut._log.info("case %s: %.1f MHz reference, %d steps"
                      % (case["name"], case["ref_hz"] / 1e6, len(case["steps"])))
        for step in case["steps"]:
            await driver.step(step)
        result = driver.record()
        result["name"] = case["name"]
        results.append(result)
        dut._log.info("case %s: %d ref cycles, %d fb edges, %d restarts"
                      % (case["name"], driver.cycle, len(driver.edges["cycle"]),
                         len(driver.restarts)))
    Path(os.environ["MODEL_RESULTS"]).write_text(json.dumps(results) + "\n")
