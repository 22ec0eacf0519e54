"""The shipped logic in Icarus, closed around the plant through cocotb"""

import heapq
import json
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

from sievephase.cosim import INPUTS, Settings

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"

# The output register's clock-to-output time, as in the d_cosim deck
LOGIC_DELAY_S = 20e-12
PS = 1e-12


class HarnessError(RuntimeError):
    pass


def port_value(handle, name):
    """Integer value of a port, refused when it holds an unknown bit.

    The bit string comes straight from the simulator object, because building
    cocotb's LogicArray for each read took about a third of a long run's CPU.
    """
    text = handle._handle.get_signal_val_binstr()
    if not text or text.strip("01"):
        raise HarnessError("%s holds an unknown bit: %s" % (name, text))
    return int(text, 2)


def deposit(handle, value):
    """Write an integer of at most 32 bits to a port at once.

    cocotb holds each write until the ReadWrite phase of its time step, and
    that queue with its value conversion took about 30 % of a cosimulation's
    CPU. The harness writes only from its timer callbacks and reads the ports
    only at a later time step, so the records of the cold starts, the limit
    cycle and the temperature ramp came out the same to the bit.
    """
    handle._handle.set_signal_val_int(0, int(value))


# Ports of the logic under test

class LoopCosimPorts:
    """rtl/loop_cosim.sv: filter, modulator and lock detector, registers in the input vector"""

    toplevel = "loop_cosim"
    sources = ["sync_bit.sv", "reset_sync.sv", "loop_filter.sv", "fine_modulator.sv",
               "lock_detect.sv", "loop_cosim.sv"]

    def __init__(self, settings):
        if not isinstance(settings, Settings):
            raise HarnessError("loop_cosim needs its register Settings")
        self.settings = settings
        self.register_bits = settings.bits()
        self.dut = None
        self.handles = None
        self.driven = None

    def vector(self, signals):
        """din, most significant bit first, in the order of sievephase.cosim.INPUTS"""
        bits = [signals["ref"], signals["fb"], signals["div8"], signals["rst_n"]]
        bits += [(signals["tdc"] >> i) & 1 for i in reversed(range(16))]
        bits += self.register_bits
        if len(bits) != sum(width for _, width in INPUTS):
            raise HarnessError("input vector has %d bits" % len(bits))
        value = 0
        for bit in bits:
            value = (value << 1) | int(bit)
        return value

    async def configure(self, dut, drive):
        """Registers are static inputs here, so nothing is written"""
        return None

    def handles_for(self, dut):
        if dut is not self.dut:
            self.dut, self.handles, self.driven = dut, (dut.din_high, dut.din_low, dut.dout), None
        return self.handles

    def drive(self, dut, signals):
        """Write the input vector when it changed, since each write costs a VPI call"""
        self.handles_for(dut)
        value = self.vector(signals)
        if value != self.driven:
            deposit(self.handles[0], value >> 31)
            deposit(self.handles[1], value & ((1 << 31) - 1))
            self.driven = value

    def read(self, dut):
        value = port_value(self.handles_for(dut)[2], "dout")
        return {"lock": (value >> 15) & 1, "lol": (value >> 14) & 1,
                "coarse": (value >> 8) & 0x3F, "fine": value & 0xFF}


# Runs inside the simulator

@dataclass
class Record:
    """Per reference cycle, from the first fb edge after reset is released"""

    ref_s: list = field(default_factory=list)
    error_s: list = field(default_factory=list)
    code: list = field(default_factory=list)
    coarse: list = field(default_factory=list)
    fine: list = field(default_factory=list)
    lock: list = field(default_factory=list)
    lol: list = field(default_factory=list)

    def to_dict(self):
        return dict(self.__dict__)


async def close_loop(dut, plant, ports, cycles, reset_cycles=4, release_at=None):
    """Drive ref, fb and div8 edges at the plant's times and feed the codes back.

    Events per reference cycle: the ref edge, two div8 edges (every other one
    with an fb edge and its TDC code), and a settle point LOGIC_DELAY_S after
    each edge, where the outputs are read and ref or div8 fall. The codes read
    after a div8 edge act on the DCO from that settle point on. Returns the
    Record of `cycles` fb edges after reset is released.
    """
    from cocotb.triggers import Timer
    from cocotb.utils import get_sim_time

    signals = {"ref": 0, "fb": 0, "div8": 0, "rst_n": 0, "tdc": plant.thermometer(8)}
    now_ps = int(get_sim_time("ps"))
    ports.drive(dut, signals)
    await ports.configure(dut, signals)

    record = Record()
    release = plant.ref_edge(reset_cycles) + plant.ref_period / 4 if release_at is None else release_at
    queue = []
    order = 0

    def push(at, kind):
        nonlocal order
        heapq.heappush(queue, (round(at / PS), order, kind, at))
        order += 1

    ref_index = 0
    if plant.ref_edge(0) <= now_ps * PS:
        raise HarnessError("the plant's first ref edge lies before the present time")
    push(plant.ref_edge(ref_index), "ref")
    push(plant.advance(), "div8")
    push(release, "release")
    latest = {}

    while len(record.error_s) < cycles:
        tick, _, kind, at = heapq.heappop(queue)
        batch = [(kind, at)]
        while queue and queue[0][0] == tick:
            _, _, other, other_at = heapq.heappop(queue)
            batch.append((other, other_at))
        if tick > now_ps:
            await Timer(tick - now_ps, unit="ps")
            now_ps = tick
        elif tick < now_ps:
            raise HarnessError("event at %d ps lies before %d ps" % (tick, now_ps))

        # read what the last edges made, then apply this batch
        latest = ports.read(dut)
        for kind, at in batch:
            if kind == "ref":
                signals["ref"] = 1
                push(at + LOGIC_DELAY_S, "ref_settle")
                ref_index += 1
                push(plant.ref_edge(ref_index), "ref")
            elif kind == "ref_settle":
                signals["ref"] = 0
            elif kind == "release":
                signals["rst_n"] = 1
            elif kind == "div8":
                signals["div8"] = 1
                if plant.div8_count % 2 == 0:
                    edge = plant.fb_edge(at)
                    signals["fb"] = 1
                    signals["tdc"] = plant.thermometer(edge.code)
                    if at > release:
                        record.ref_s.append(edge.ref_s)
                        record.error_s.append(edge.error_s)
                        record.code.append(edge.code)
                        record.lock.append(latest["lock"])
                        record.lol.append(latest["lol"])
                        record.coarse.append(latest["coarse"])
                        record.fine.append(latest["fine"])
                push(at + LOGIC_DELAY_S, "div8_settle")
            elif kind == "div8_settle":
                signals["div8"] = 0
                if plant.div8_count % 2 == 1:
                    signals["fb"] = 0
                plant.set_codes(latest["coarse"], latest["fine"], at)
                push(plant.advance(), "div8")
        ports.drive(dut, signals)
    return record


# Runs on the host

def build(ports, workdir):
    """Compile the logic once into workdir/build with -g2012"""
    from cocotb_tools.runner import get_runner

    runner = get_runner("icarus")
    sources = [RTL / name for name in ports.sources]
    missing = [str(s) for s in sources if not s.is_file()]
    if missing:
        raise HarnessError("logic sources missing: %s" % ", ".join(missing))
    runner.build(sources=sources, hdl_toplevel=ports.toplevel, build_args=["-g2012"],
                 build_dir=Path(workdir) / "build", always=True,
                 log_file=Path(workdir) / "build.log")
    return runner


def run_job(job, workdir, ports):
    """Run the cases of a job in one Icarus session; returns the results of each case.

    job is a JSON-ready dict whose "cases" the test module model.cosim_cases
    runs in order. The results file must hold one entry per case, or the run
    failed.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    job_path = workdir / "job.json"
    result_path = workdir / "results.json"
    if result_path.exists():
        result_path.unlink()
    job_path.write_text(json.dumps(job) + "\n")
    runner = build(ports, workdir)
    env = {"MODEL_JOB": str(job_path), "MODEL_RESULTS": str(result_path),
           "PYTHONPATH": os.pathsep.join([str(ROOT)] + sys.path)}
    xml = runner.test(test_module="model.cosim_cases", hdl_toplevel=ports.toplevel, seed=1,
                      build_dir=workdir / "build", test_dir=workdir, extra_env=env,
                      results_xml=str(workdir / "results.xml"), log_file=workdir / "test.log")
    text = Path(xml).read_text() if Path(xml).is_file() else ""
    if "<failure" in text or "<error" in text or not text:
        raise HarnessError("the cosimulation failed; see %s" % (workdir / "test.log"))
    if not result_path.is_file():
        raise HarnessError("the cosimulation wrote no results")
    results = json.loads(result_path.read_text())
    if len(results) != len(job["cases"]):
        raise HarnessError("%d results for %d cases" % (len(results), len(job["cases"])))
    return results
