"""The whole controller in Icarus, closed around the plant"""

import bisect
import heapq
import json
import sys
from pathlib import Path

import numpy as np

from sievephase.loopgain import operating_pair

from .harness import LOGIC_DELAY_S, PS, ROOT, HarnessError, build, deposit, port_value
from .parameters import FINE_MAX, BandTable, ParameterError, Parameters
from .plant import Plant

RESET_BAND = 32
RESET_FINE = 128
RESET_BAND_STEP = 85
RESET_LOOP_GAIN = 85
STATE_OPERATE = 14
STATE_CALIBRATE = 8
STATE_LEARN_MOVE = 10
STATE_RETURN = 12
STATE_FINAL = 13
STATE_PLACE = 15

REGISTERS = {"CONTROL": 0x0, "KP_MANT": 0x1, "KP_SHIFT": 0x2, "KI_MANT": 0x3, "KI_SHIFT": 0x4,
             "LOCK_WINDOW": 0x5, "FINE_PER_COUNT": 0x6, "BAND_STEP": 0x7, "LOOP_GAIN": 0x8,
             "SLIP_STEP": 0x9, "TEST_WINDOW": 0xa, "BIAS_WAIT": 0xb, "STATUS": 0xc, "BAND": 0xd,
             "STATE": 0xe, "REFUSALS": 0xf, "OP_KP_MANT": 0x10, "OP_KP_SHIFT": 0x11,
             "OP_KI_MANT": 0x12, "OP_KI_SHIFT": 0x13, "CAL_KP_MANT": 0x14, "CAL_KP_SHIFT": 0x15,
             "CAL_KI_MANT": 0x16, "CAL_KI_SHIFT": 0x17, "ACQ_KP_MANT": 0x18, "ACQ_KP_SHIFT": 0x19,
             "ACQ_KI_MANT": 0x1a, "ACQ_KI_SHIFT": 0x1b, "RATIO_LOW": 0x1c, "RATIO_HIGH": 0x1d,
             "STEP_UP": 0x1e, "STEP_DOWN": 0x1f}

# Calibration results by the key calibration_values gives them, and their registers
CALIBRATION_FIELDS = {"kp_mant": "CAL_KP_MANT", "kp_shift": "CAL_KP_SHIFT",
                      "ki_mant": "CAL_KI_MANT", "ki_shift": "CAL_KI_SHIFT",
                      "acquire_kp_mant": "ACQ_KP_MANT", "acquire_kp_shift": "ACQ_KP_SHIFT",
                      "acquire_ki_mant": "ACQ_KI_MANT", "acquire_ki_shift": "ACQ_KI_SHIFT",
                      "step_up": "STEP_UP", "step_down": "STEP_DOWN"}
RATIO_FRACTION_BITS = 10
WRITE_AFTER_RELEASE = 4

# Columns of the per-cycle trace, sampled LOGIC_DELAY_S after each ref edge
TRACE = ("ref_s", "rst_n", "div_rst", "dco_en", "coarse", "fine", "lock", "lol", "cal_fail",
         "test_pass", "address", "rdata")
EDGES = ("cycle", "error_s", "code")


# Ports of the logic under test

class ControllerPorts:
    """rtl/sievephase_ctrl.sv with its register port on ref"""

    toplevel = "sievephase_ctrl"
    sources = ["sync_bit.sv", "reset_sync.sv", "word_handshake.sv", "serial_divide.sv",
               "edge_count.sv", "loop_filter.sv", "fine_modulator.sv", "lock_detect.sv",
               "band_search.sv", "self_test.sv", "regs.sv", "drift_track.sv", "gain_cal.sv",
               "startup_seq.sv", "sievephase_ctrl.sv"]
    inputs = ("ref_clk", "fb_clk", "div8_clk", "rst_n", "tdc", "dcd_flag", "reg_addr",
              "reg_wdata", "reg_we")
    outputs = ("div_rst", "dco_en", "coarse", "fine", "lock", "lol", "cal_fail", "test_pass",
               "reg_rdata")

    def idle(self):
        return {"ref_clk": 0, "fb_clk": 0, "div8_clk": 0, "rst_n": 0, "tdc": Plant.thermometer(8),
                "dcd_flag": 0, "reg_addr": REGISTERS["STATE"], "reg_wdata": 0, "reg_we": 0}

    def __init__(self):
        self.driven = {}
        self.handles = {}
        self.dut = None

    def handle(self, dut, name):
        if dut is not self.dut:
            self.dut, self.handles = dut, {}
        handle = self.handles.get(name)
        if handle is None:
            handle = self.handles[name] = getattr(dut, name)
        return handle

    def drive(self, dut, signals):
        """Write the inputs that changed since the last drive, since each write costs a VPI call"""
        for name in self.inputs:
            value = int(signals[name])
            if self.driven.get(name) != value:
                deposit(self.handle(dut, name), value)
                self.driven[name] = value

    def read(self, dut, names=None):
        return {name: port_value(self.handle(dut, name), name)
                for name in (self.outputs if names is None else names)}


# Plant with the divider's enable and restart

class ControllerPlant(Plant):
    """Plant whose divider runs only while the DCO is on and the divider released"""

    def __init__(self, *args, carries=None, **options):
        self.corner_cache = {}
        self.nearest_cache = {}
        self.carries = [tuple(float(x) for x in carry) for carry in (carries or [])]
        for code, width, loss in self.carries:
            if width <= 0 or not 0 <= loss < width:
                raise ParameterError("a carry needs a positive width and a loss below it")
        super().__init__(*args, **options)

    @classmethod
    def from_description(cls, data, ref_hz, coarse, fine, **options):
        return super().from_description(data, ref_hz, coarse, fine, carries=data.get("carries"),
                                        **options)

    def effective_code(self, fine):
        """Fine code less the codes that each carry's dip loses below it.

        A carry's dip spreads its loss evenly over width codes centred on
        the carry, so the fine gain there falls to 1 - loss / width.
        """
        return fine - sum(loss * min(max((fine - (code - width / 2)) / width, 0.0), 1.0)
                          for code, width, loss in self.carries)

    def dco_frequency(self, coarse, fine, temperature):
        if self.carries:
            fine = self.effective_code(fine)
        """The plant's f(b, c, T), with the corner figures kept and the interpolation in plain Python.

        The ramps ask for a frequency at every div8 edge, and NumPy's call
        overhead on five-point tables would set the run's CPU time.
        """
        key = (coarse, fine)
        corner = self.corner_cache.get(key)
        if corner is None:
            corner = super().dco_frequency(coarse, fine, self.corner_temperature)
            self.corner_cache[key] = corner
        if temperature == self.corner_temperature:
            return corner
        table = self.bands_temperature
        if table is None:
            return super().dco_frequency(coarse, fine, temperature)
        row = self.nearest_cache.get(coarse)
        if row is None:
            nearest = min(table.bands, key=lambda b: abs(b - coarse))
            k = table.row(nearest)
            row = (list(table.temperatures), table.low[k].tolist(), table.high[k].tolist())
            self.nearest_cache[coarse] = row
        return corner * self.share(row, fine, temperature) / self.share(row, fine, self.corner_temperature)

    @staticmethod
    def share(row, fine, temperature):
        """Frequency of one temperature-table band at a fine code, linear in temperature"""
        temps, low, high = row
        if not temps[0] - 1e-9 <= temperature <= temps[-1] + 1e-9:
            raise ParameterError("%.1f C lies outside the measured %.1f to %.1f C"
                                 % (temperature, temps[0], temps[-1]))
        k = max(1, min(bisect.bisect_left(temps, temperature), len(temps) - 1))
        t0, t1 = temps[k - 1], temps[k]
        weight = (temperature - t0) / (t1 - t0) if t1 > t0 else 0.0
        f_low = low[k - 1] + (low[k] - low[k - 1]) * weight
        f_high = high[k - 1] + (high[k] - high[k - 1]) * weight
        return 1.0 / (1.0 / f_low - (1.0 / f_low - 1.0 / f_high) * fine / FINE_MAX)

    def hold(self, coarse, fine, at):
        """Codes while no edges run: they set the frequency at once, with no switch hit"""
        self.coarse, self.fine = coarse, fine
        self.changes = []
        self.frequency = self.dco_frequency(coarse, fine, self.temperature(at))

    def shift(self, at, delay_s):
        """Move every edge after at by delay_s, as a phase hit"""
        frequency = self.changes[-1][1] if self.changes else self.frequency
        self.changes.append((at, frequency, float(delay_s)))


def complete_bands(table):
    """A band table with all 64 bands at one temperature.

    Bands that were not run take the period at each fine end from a straight
    line fitted over the bands that were, so that the band search sees the
    right sign of its count error far from the target. The measured bands keep
    their own figures.
    """
    if not isinstance(table, BandTable):
        raise ParameterError("complete_bands needs a BandTable")
    if len(table.temperatures) != 1:
        raise ParameterError("complete_bands takes a table at one temperature")
    if len(table.bands) == 64:
        return table, []
    if len(table.bands) < 2:
        raise ParameterError("at least two measured bands are needed to fill the band table")
    bands = np.asarray(table.bands, dtype=float)
    fits = [np.polyfit(bands, 1 / column[:, 0], 1) for column in (table.low, table.high)]
    if fits[0][0] >= 0 or fits[1][0] >= 0:
        raise ParameterError("the measured bands do not rise in frequency")
    low, high, filled = [], [], []
    for band in range(64):
        if band in table.bands:
            row = table.row(band)
            low.append([table.low[row, 0]])
            high.append([table.high[row, 0]])
        else:
            low.append([1 / np.polyval(fits[0], band)])
            high.append([1 / np.polyval(fits[1], band)])
            filled.append(band)
    return BandTable(list(range(64)), list(table.temperatures), low, high), filled


def plant_description(parameters):
    """JSON-ready plant of a corner's parameters, with the band table filled to 64 bands"""
    if not isinstance(parameters, Parameters):
        raise ParameterError("a controller plant needs Parameters")
    missing = parameters.missing()
    if missing:
        raise ParameterError("the controller plant needs %s" % ", ".join(missing))
    bands, filled = complete_bands(parameters.bands)
    plant = ControllerPlant(bands, parameters.tdc, 300e6, RESET_BAND, RESET_FINE,
                            bands_temperature=parameters.bands_temperature,
                            switch_hits=(parameters.switch_hit_up_s, parameters.switch_hit_down_s),
                            restart=parameters.restart, temperature=parameters.temperature)
    return plant.describe(), filled


def load_plants(path):
    """Parameters of each plant in a file of {"plants": [...]}, by corner name"""
    try:
        data = json.loads(Path(path).read_text())
        plants = data["plants"]
    except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise ParameterError("cannot read plants from %s: %s" % (path, error)) from error
    out = {}
    for entry in plants:
        parameters = Parameters.from_dict(entry)
        out[parameters.corner] = parameters
    return out


# Runs inside the simulator

class Driver:
    """Edges of ref, div8 and fb at the plant's times, the register port and the scenario steps.

    Events: each ref edge and a settle point LOGIC_DELAY_S after it, where the
    outputs are sampled, ref falls and the register port changes; each div8
    edge (every other one with an fb edge and its TDC code) and its settle
    point, where div8 falls and the codes act on the DCO. The divider runs
    only while dco_en is high and div_rst low. On its release by a ref edge,
    the first fb edge follows that edge by a delay from the plant's restart
    spread. The gate is read at each ref settle point, so after an
    asynchronous reset the divider stops up to one reference period late.
    """

    def __init__(self, dut, plant, ports, restart_indices, first_ref_s):
        self.dut = dut
        self.plant = plant
        self.ports = ports
        self.restart_indices = list(restart_indices)
        self.signals = ports.idle()
        self.queue = []
        self.order = 0
        self.now_ps = None
        self.generation = 0
        self.running = False
        self.ref_index = 0
        self.last_ref_s = None
        self.latest = None
        self.watch = REGISTERS["STATE"]
        self.address = self.watch
        self.writes = []
        self.hit_s = 0.0
        self.glitches = 0
        self.trace = {name: [] for name in TRACE}
        self.edges = {name: [] for name in EDGES}
        self.marks = []
        self.releases = []
        self.restarts = []
        self.reads = {}
        self.probes = {}
        self.push(first_ref_s, "ref")

    def push(self, at, kind, generation=None):
        heapq.heappush(self.queue, (round(at / PS), self.order, kind, at, generation))
        self.order += 1

    @property
    def cycle(self):
        return len(self.trace["ref_s"])

    def mark(self, name):
        self.marks.append([name, self.cycle])

    async def start(self):
        from cocotb.utils import get_sim_time
        self.now_ps = int(get_sim_time("ps"))
        self.ports.drive(self.dut, self.signals)

    def gate(self):
        """Stop or restart the divider as dco_en and div_rst ask"""
        enabled = self.latest["dco_en"] == 1 and self.latest["div_rst"] == 0
        if self.running and not enabled:
            self.running = False
            self.generation += 1
            self.signals["div8_clk"] = 0
            self.signals["fb_clk"] = 0
        elif not self.running and enabled:
            self.running = True
            self.generation += 1
            self.plant.hold(self.latest["coarse"], self.latest["fine"], self.now_ps * PS)
            index = self.restart_indices[len(self.restarts) % len(self.restart_indices)]
            first = self.plant.restart(self.last_ref_s, index)
            if round(first / PS) < self.now_ps:
                raise HarnessError("the restart delay %.3g s ends before the release is seen"
                                   % (first - self.last_ref_s))
            self.restarts.append([self.last_ref_s, index, first])
            self.push(self.plant.advance(), "div8", self.generation)
        if not self.running:
            self.plant.hold(self.latest["coarse"], self.latest["fine"], self.now_ps * PS)

    def sample(self):
        row = {"ref_s": self.last_ref_s, "rst_n": self.signals["rst_n"],
               "div_rst": self.latest["div_rst"], "dco_en": self.latest["dco_en"],
               "coarse": self.latest["coarse"], "fine": self.latest["fine"],
               "lock": self.latest["lock"], "lol": self.latest["lol"],
               "cal_fail": self.latest["cal_fail"], "test_pass": self.latest["test_pass"],
               "address": self.address, "rdata": self.latest["reg_rdata"]}
        for name in TRACE:
            self.trace[name].append(row[name])

    def register_port(self):
        """Note the address that this ref edge took, then present the next write or address"""
        self.address = self.signals["reg_addr"]
        if self.writes:
            address, value = self.writes.pop(0)
            self.signals.update(reg_addr=address, reg_wdata=value, reg_we=1)
        else:
            self.signals.update(reg_addr=self.watch, reg_wdata=0, reg_we=0)

    async def ref_cycle(self):
        """Run the events up to and including the next ref settle point"""
        from cocotb.triggers import Timer
        while True:
            tick, _, kind, at, generation = heapq.heappop(self.queue)
            batch = [(kind, at, generation)]
            while self.queue and self.queue[0][0] == tick:
                _, _, other, other_at, other_generation = heapq.heappop(self.queue)
                batch.append((other, other_at, other_generation))
            if tick > self.now_ps:
                await Timer(tick - self.now_ps, unit="ps")
                self.now_ps = tick
            elif tick < self.now_ps:
                raise HarnessError("event at %d ps lies before %d ps" % (tick, self.now_ps))

            # read what the last edges made where it is used, then apply this batch
            kinds = [item[0] for item in batch]
            if "ref_settle" in kinds:
                self.latest = self.ports.read(self.dut)
            elif "div8_settle" in kinds:
                self.latest.update(self.ports.read(self.dut, ("coarse", "fine")))
            settled = False
            for kind, at, generation in batch:
                if generation is not None and generation != self.generation:
                    continue
                if kind == "ref":
                    self.signals["ref_clk"] = 1
                    self.last_ref_s = at
                    self.ref_index += 1
                    self.push(at + LOGIC_DELAY_S, "ref_settle")
                    self.push(self.plant.ref_edge(self.ref_index), "ref")
                elif kind == "ref_settle":
                    self.signals["ref_clk"] = 0
                    self.gate()
                    self.register_port()
                    self.sample()
                    settled = True
                elif kind == "release":
                    self.signals["rst_n"] = 1
                    self.releases.append([at, self.cycle])
                elif kind == "div8":
                    self.div8_edge(at)
                elif kind == "div8_settle":
                    self.div8_settle(at)
                elif kind == "glitch":
                    self.signals["div8_clk"] = 1
                    self.push(at + LOGIC_DELAY_S, "glitch_end", self.generation)
                elif kind == "glitch_end":
                    self.signals["div8_clk"] = 0
            self.ports.drive(self.dut, self.signals)
            if settled:
                return

    def div8_edge(self, at):
        self.signals["div8_clk"] = 1
        if self.plant.div8_count % 2 == 0:
            edge = self.plant.fb_edge(at)
            self.signals["fb_clk"] = 1
            self.signals["tdc"] = Plant.thermometer(edge.code)
            self.edges["cycle"].append(self.cycle)
            self.edges["error_s"].append(edge.error_s)
            self.edges["code"].append(edge.code)
        self.push(at + LOGIC_DELAY_S, "div8_settle", self.generation)

    def div8_settle(self, at):
        self.signals["div8_clk"] = 0
        if self.plant.div8_count % 2 == 1:
            self.signals["fb_clk"] = 0
        self.plant.set_codes(self.latest["coarse"], self.latest["fine"], at)
        if self.hit_s:
            self.plant.shift(at, self.hit_s)
            self.hit_s = 0.0
        following = self.plant.advance()
        self.push(following, "div8", self.generation)
        if self.glitches:
            # add a spurious div8 pulse halfway to the next edge
            self.push((at + following) / 2, "glitch", self.generation)
            self.glitches -= 1

    # Scenario steps

    async def reset(self, cycles):
        """Hold rst_n low for a number of ref cycles, release it a quarter period after a ref edge"""
        self.mark("reset")
        self.signals["rst_n"] = 0
        self.ports.drive(self.dut, self.signals)
        for _ in range(cycles):
            await self.ref_cycle()
        self.push(self.plant.ref_edge(self.ref_index) + self.plant.ref_period / 4, "release")

    async def run(self, cycles, until=None, after=0):
        """Run ref cycles, stopping `after` cycles once an output reads 1 (or a value)"""
        self.mark("run")
        left = None
        for _ in range(cycles):
            await self.ref_cycle()
            if left is None and until is not None and self.met(until):
                left = after
            if left is not None:
                if left <= 0:
                    return True
                left -= 1
        return left is not None

    def met(self, until):
        name, value = (until, 1) if isinstance(until, str) else until
        return self.latest[name] == value

    async def read(self, name, address):
        """Read one register: address on one ref edge, data after the next"""
        self.watch = address
        for _ in range(3):
            await self.ref_cycle()
        self.reads.setdefault(name, []).append(self.latest["reg_rdata"])
        self.watch = REGISTERS["STATE"]

    async def write(self, address, value):
        self.writes.append((address, value))
        for _ in range(2):
            await self.ref_cycle()

    def probe(self, name, path):
        """Value of an inner signal of the shipped logic, for figures the ports do not show"""
        handle = self.dut
        for part in path.split("."):
            handle = getattr(handle, part)
        self.probes.setdefault(name, []).append(int(handle.value))

    def ramp(self, points):
        """Temperature over [seconds from now, degrees C], held at the ends"""
        start = self.now_ps * PS
        times = np.array([start + p[0] for p in points])
        degrees = np.array([p[1] for p in points], dtype=float)
        self.plant.temperature_at = lambda at: float(np.interp(at, times, degrees))
        self.mark("ramp")

    async def step(self, step):
        op = step["op"]
        if op == "reset":
            await self.reset(step.get("cycles", 4))
        elif op == "run":
            until = step.get("until")
            if isinstance(until, list):
                until = tuple(until)
            met = await self.run(step["cycles"], until, step.get("after", 0))
            if "name" in step:
                self.reads.setdefault(step["name"], []).append(int(met))
        elif op == "write":
            self.mark("write")
            await self.write(step["address"], step["value"])
        elif op == "read":
            await self.read(step["name"], step["address"])
        elif op == "hit":
            self.mark("hit")
            self.hit_s = float(step["delay_s"])
        elif op == "glitch":
            self.mark("glitch")
            self.glitches = int(step["count"])
        elif op == "dcd":
            self.mark("dcd")
            self.signals["dcd_flag"] = int(step["level"])
        elif op == "ramp":
            self.ramp(step["points"])
        elif op == "probe":
            self.probe(step["name"], step["path"])
        elif op == "mark":
            self.mark(step["name"])
        else:
            raise HarnessError("unknown step %r" % op)

    def record(self):
        return {"trace": self.trace, "edges": self.edges, "marks": self.marks,
                "releases": self.releases, "restarts": self.restarts, "reads": self.reads,
                "probes": self.probes, "hits": self.plant.hits}


# Runs on the host

def case(name, plant, ref_hz, steps, restart_indices, temperature=None):
    """One controller case as the simulator's side reads it"""
    if not restart_indices:
        raise ParameterError("a case needs at least one restart delay index")
    return {"name": name, "plant": plant, "ref_hz": float(ref_hz), "steps": steps,
            "restart_indices": [int(i) for i in restart_indices],
            "temperature": None if temperature is None else float(temperature)}


def read_results(path, names):
    """Records of a run, one for each named case, or HarnessError"""
    path = Path(path)
    if not path.is_file():
        raise HarnessError("the controller run wrote no results")
    try:
        results = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise HarnessError("the controller results are garbled: %s" % error) from error
    if not isinstance(results, list) or len(results) != len(names):
        raise HarnessError("%s results for %d cases"
                           % (len(results) if isinstance(results, list) else "no", len(names)))
    for name, result in zip(names, results):
        if not isinstance(result, dict) or result.get("name") != name:
            raise HarnessError("the results do not hold case %s in its place" % name)
        trace = result.get("trace")
        if not isinstance(trace, dict) or set(trace) != set(TRACE):
            raise HarnessError("case %s has no whole trace" % name)
        if len({len(column) for column in trace.values()}) != 1:
            raise HarnessError("case %s has trace columns of unequal length" % name)
        edges = result.get("edges")
        if not isinstance(edges, dict) or set(edges) != set(EDGES):
            raise HarnessError("case %s has no fb edge record" % name)
    return results


def build_logic(workdir):
    """Compile the controller once; the runner serves every later run_cases"""
    return build(ControllerPorts(), workdir)


def run_cases(cases, workdir, runner=None):
    """Run controller cases in one Icarus session of the shipped logic; returns their records"""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    job_path = workdir / "job.json"
    result_path = workdir / "results.json"
    if result_path.exists():
        result_path.unlink()
    job_path.write_text(json.dumps({"cases": cases}) + "\n")
    if runner is None:
        runner = build_logic(workdir)
    build_dir = Path(runner.build_dir)
    env = {"MODEL_JOB": str(job_path), "MODEL_RESULTS": str(result_path)}

    # The runner sets the simulator's PYTHONPATH from this process's sys.path and drops
    # one given in extra_env, so the project's root goes into sys.path for the run.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    xml = runner.test(test_module="model.controller_cases", hdl_toplevel=ControllerPorts.toplevel,
                      seed=1, build_dir=build_dir, test_dir=workdir, extra_env=env,
                      results_xml=str(workdir / "results.xml"), log_file=workdir / "test.log")
    text = Path(xml).read_text() if Path(xml).is_file() else ""
    if "<failure" in text or "<error" in text or not text:
        raise HarnessError("the controller run failed; see %s" % (workdir / "test.log"))
    return read_results(result_path, [c["name"] for c in cases])


def operating_writes(ref_hz):
    """Steps that write the operating pair for a reference after a reset, before the calibration.

    The register port is held in reset until the second ref edge after the
    release, so the writes wait WRITE_AFTER_RELEASE cycles.
    """
    values = operating_pair(ref_hz)
    names = ("OP_KP_MANT", "OP_KP_SHIFT", "OP_KI_MANT", "OP_KI_SHIFT")
    return [{"op": "run", "cycles": WRITE_AFTER_RELEASE}] + [
        {"op": "write", "address": REGISTERS[name], "value": int(value)}
        for name, value in zip(names, values)]


# Measurements on a record

def calibration_values(reads):
    """Calibrated gain pairs, ratio and learned steps from register reads (name -> byte)"""
    needed = list(CALIBRATION_FIELDS.values()) + ["RATIO_LOW", "RATIO_HIGH"]
    missing = [name for name in needed if name not in reads]
    if missing:
        raise HarnessError("the calibration reads lack %s" % ", ".join(missing))
    values = {}
    for name in needed:
        byte = reads[name]
        if not isinstance(byte, (int, np.integer)) or not 0 <= int(byte) <= 0xff:
            raise HarnessError("register %s read %r, not a byte" % (name, byte))
    for key, name in CALIBRATION_FIELDS.items():
        values[key] = int(reads[name])
    raw = int(reads["RATIO_LOW"]) | (int(reads["RATIO_HIGH"]) & 0x1f) << 8
    values["ratio"] = raw / 2 ** RATIO_FRACTION_BITS
    values["kp"] = values["kp_mant"] / 2 ** values["kp_shift"]
    values["ki"] = values["ki_mant"] / 2 ** values["ki_shift"]
    return values


def column(record, name):
    return np.asarray(record["trace"][name])


def last_release(record):
    """Time and cycle of the last release of rst_n"""
    if not record.get("releases"):
        raise HarnessError("the record holds no release of rst_n")
    at, cycle = record["releases"][-1]
    return float(at), int(cycle)


def lock_time(record, release=None):
    """Seconds from a release of rst_n to the first ref cycle that reads lock high after it"""
    at, cycle = last_release(record) if release is None else release
    lock = column(record, "lock")[cycle:]
    if lock.size == 0 or not np.any(lock == 1):
        return None
    first = cycle + int(np.argmax(lock == 1))
    return float(column(record, "ref_s")[first] - at)


def states(record, start=0, stop=None):
    """Sequencer state after each ref edge, -1 where the port watched another address.

    The read data sampled after edge k + 1 holds the state that edge k set,
    so the column moves one cycle earlier.
    """
    rdata = column(record, "rdata")
    address = column(record, "address")
    state = np.full(rdata.size, -1)
    state[:-1] = np.where(address[1:] == REGISTERS["STATE"], rdata[1:], -1)
    return state[start:stop]


def lock_order(record, start=0, stop=None):
    """True when lock is high only in OPERATE, and calibration, learning and the return came first.

    The calibration may run in a neighbour band during the learning, so it
    needs only to come before the return.
    """
    lock = column(record, "lock")[start:stop]
    state = states(record, start, stop)
    if not np.any(lock == 1):
        return False
    first = int(np.argmax(lock == 1))
    seen = list(state[:first])
    needed = (STATE_CALIBRATE, STATE_LEARN_MOVE, STATE_RETURN, STATE_FINAL)
    if any(s not in seen for s in needed):
        return False
    positions = [seen.index(s) for s in needed[1:]]
    if seen.index(STATE_CALIBRATE) > positions[1]:
        return False
    known = (state >= 0) & (lock == 1)
    return positions == sorted(positions) and bool(np.all(state[known] == STATE_OPERATE))


def peak_error(record, start_cycle=0, stop_cycle=None):
    """Largest |fb - ref| over the fb edges in a range of ref cycles, in seconds"""
    cycles = np.asarray(record["edges"]["cycle"])
    errors = np.asarray(record["edges"]["error_s"], dtype=float)
    chosen = cycles >= start_cycle
    if stop_cycle is not None:
        chosen &= cycles < stop_cycle
    if not np.any(chosen):
        raise HarnessError("no fb edge in cycles %d to %s" % (start_cycle, stop_cycle))
    return float(np.max(np.abs(errors[chosen])))


def rises(record, name, start=0, stop=None):
    """Number of rising edges of an output over a range of cycles"""
    values = column(record, name)[start:stop]
    return int(np.sum((values[1:] == 1) & (values[:-1] == 0)))


def longest_saturation(record, start_cycle=0):
    """Longest run of fb edges whose TDC code sits at a span end"""
    cycles = np.asarray(record["edges"]["cycle"])
    codes = np.asarray(record["edges"]["code"])[cycles >= start_cycle]
    longest = run = 0
    for code in codes:
        run = run + 1 if code in (0, 16) else 0
        longest = max(longest, run)
    return longest


def mark_cycle(record, name, occurrence=-1):
    cycles = [cycle for mark, cycle in record["marks"] if mark == name]
    if not cycles:
        raise HarnessError("the record has no mark %s" % name)
    return cycles[occurrence]
