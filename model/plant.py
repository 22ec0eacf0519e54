"""DCO, TDC and divider of the time-domain model"""

from dataclasses import asdict, dataclass

from .parameters import FINE_MAX, BandTable, ParameterError, Parameters, Restart, Tdc

DIVIDE = 16
DIV8 = 8


@dataclass
class Edge:
    """One feedback edge and what the TDC made of it"""

    ref_s: float
    fb_s: float
    code: int

    @property
    def error_s(self):
        return self.fb_s - self.ref_s


class Plant:
    """The analog side of the loop, stepped one div8 edge at a time.

    The DCO phase runs at the frequency of its present codes. A code change
    seen at time t acts from t on, a band switch adds the measured drift-switch
    hit to the following edges, and the temperature at each div8 edge sets the
    frequency of the next interval.
    """

    def __init__(self, bands, tdc, ref_hz, coarse, fine, bands_temperature=None,
                 switch_hits=None, restart=None, temperature=None, first_ref_s=0.0,
                 first_div8_s=None, temperature_at=None):
        if not isinstance(bands, BandTable) or not isinstance(tdc, Tdc):
            raise ParameterError("the plant needs a band table and a TDC")
        self.bands = bands
        self.bands_temperature = bands_temperature
        self.tdc = tdc
        self.switch_hits = switch_hits
        self.restart_delays = restart
        self.ref_hz = float(ref_hz)
        self.ref_period = 1.0 / self.ref_hz
        self.first_ref_s = float(first_ref_s)
        self.temperature_at = temperature_at
        self.corner_temperature = bands.temperatures[0]
        self.fixed_temperature = self.corner_temperature if temperature is None else temperature
        self.coarse = coarse
        self.fine = fine
        self.hits = 0
        self.last_div8 = self.first_ref_s if first_div8_s is None else float(first_div8_s)
        self.div8_count = 0
        self.changes = []
        self.frequency = self.dco_frequency(coarse, fine, self.temperature(self.last_div8))

    @classmethod
    def from_parameters(cls, parameters, ref_hz, coarse, fine, **options):
        """A plant with every measured part of a corner's parameters"""
        if not isinstance(parameters, Parameters):
            raise ParameterError("from_parameters needs a Parameters")
        return cls(parameters.bands, parameters.tdc, ref_hz, coarse, fine,
                   bands_temperature=parameters.bands_temperature,
                   switch_hits=(None if parameters.switch_hit_up_s is None
                                else (parameters.switch_hit_up_s, parameters.switch_hit_down_s)),
                   restart=parameters.restart, temperature=parameters.temperature, **options)

    def describe(self):
        """The plant's parts as JSON-ready data, for the simulator's side of the harness"""
        return {"bands": self.bands.to_dict(),
                "bands_temperature": (None if self.bands_temperature is None
                                      else self.bands_temperature.to_dict()),
                "tdc": asdict(self.tdc), "switch_hits": self.switch_hits,
                "restart": None if self.restart_delays is None else self.restart_delays.to_dict(),
                "temperature": self.fixed_temperature}

    @classmethod
    def from_description(cls, data, ref_hz, coarse, fine, **options):
        try:
            return cls(BandTable(**data["bands"]), Tdc(**data["tdc"]), ref_hz, coarse, fine,
                       bands_temperature=(None if data["bands_temperature"] is None
                                          else BandTable(**data["bands_temperature"])),
                       switch_hits=data["switch_hits"],
                       restart=None if data["restart"] is None else Restart(**data["restart"]),
                       temperature=data["temperature"], **options)
        except (KeyError, TypeError) as error:
            raise ParameterError("plant description is garbled: %s" % error) from error

    # Quantities

    def temperature(self, at):
        return self.fixed_temperature if self.temperature_at is None else self.temperature_at(at)

    def temperature_ratio(self, coarse, fine, temperature):
        """f(T) / f(T_corner) of the nearest band that was run over temperature.

        Every band is the same ring with a different load, so each moves with
        temperature by nearly the same share.
        """
        table = self.bands_temperature
        if table is None:
            if temperature != self.corner_temperature:
                raise ParameterError("the DCO was not run at %.1f C" % temperature)
            return 1.0
        nearest = min(table.bands, key=lambda b: abs(b - coarse))
        return (table.frequency(nearest, fine, temperature)
                / table.frequency(nearest, fine, self.corner_temperature))

    def dco_frequency(self, coarse, fine, temperature):
        """f(b, c, T) = f_corner(b, c) x f_T(b', c, T) / f_T(b', c, T_corner)"""
        corner = self.bands.frequency(coarse, fine, self.corner_temperature)
        return corner * self.temperature_ratio(coarse, fine, temperature)

    def code_for(self, frequency, temperature=None):
        """Band that holds a frequency nearest its middle, and the fine code for it"""
        temperature = self.fixed_temperature if temperature is None else temperature
        best = None
        for band in self.bands.bands:
            low = self.dco_frequency(band, 0, temperature)
            high = self.dco_frequency(band, FINE_MAX, temperature)
            if low <= frequency <= high:
                share = (1 / low - 1 / frequency) / (1 / low - 1 / high)
                if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                    best = (band, share)
        if best is None:
            raise ParameterError("no measured band holds %.4g Hz" % frequency)
        return best[0], int(round(FINE_MAX * best[1]))

    def switch_hit(self, before, after):
        """Signed time shift of the edges after a band switch, positive for later edges"""
        if self.switch_hits is None:
            raise ParameterError("a band switch needs the measured drift-switch hit")
        up, down = self.switch_hits
        return up if after > before else down

    def tdc_code(self, error_s):
        return self.tdc.code(error_s)

    @staticmethod
    def thermometer(code):
        """tdc[15:0] with the lowest code bits set"""
        return (1 << code) - 1

    def ref_edge(self, index):
        return self.first_ref_s + index * self.ref_period

    def nearest_ref(self, at):
        index = round((at - self.first_ref_s) / self.ref_period)
        return self.ref_edge(index)

    # Stepping

    def set_codes(self, coarse, fine, at):
        """Codes seen at time at, which must not precede the last div8 edge"""
        if at < self.last_div8 - 1e-15:
            raise ParameterError("a code change at %.6g s precedes the div8 edge at %.6g s"
                                 % (at, self.last_div8))
        if (coarse, fine) == (self.coarse, self.fine):
            return
        shift = 0.0
        if coarse != self.coarse:
            shift = self.switch_hit(self.coarse, coarse)
            self.hits += 1
        self.changes.append((at, self.dco_frequency(coarse, fine, self.temperature(at)), shift))
        self.coarse, self.fine = coarse, fine

    def next_div8(self):
        """Time of the next div8 edge: eight DCO cycles after the last, over the frequency changes"""
        cycles = float(DIV8)
        at = self.last_div8
        frequency = self.frequency
        delay = 0.0
        for change_at, new_frequency, shift in self.changes:
            run = (change_at - at) * frequency
            if run >= cycles:
                break
            cycles -= run
            at = change_at
            frequency = new_frequency
            delay += shift
        return at + cycles / frequency + delay

    def advance(self):
        """Move to the next div8 edge and return its time"""
        edge = self.next_div8()
        for change_at, new_frequency, _ in self.changes:
            if change_at <= edge:
                self.frequency = new_frequency
        self.changes = [c for c in self.changes if c[0] > edge]
        self.last_div8 = edge
        self.div8_count += 1
        if self.temperature_at is not None:
            self.frequency = self.dco_frequency(self.coarse, self.fine, self.temperature(edge))
        return edge

    def fb_edge(self, at):
        """TDC reading of an fb edge against the nearest ref edge"""
        ref = self.nearest_ref(at)
        return Edge(ref_s=ref, fb_s=at, code=self.tdc_code(at - ref))

    def place_fb(self, first_fb_s, earlier):
        """Set the divider's phase so that an fb edge falls at first_fb_s after `earlier` others"""
        self.last_div8 = first_fb_s - DIVIDE * earlier / self.frequency
        self.changes = []
        self.div8_count = 0
        if self.last_div8 < self.first_ref_s - self.ref_period:
            raise ParameterError("the divider would start before the reference")

    def restart(self, release_s, delay_index):
        """Divider restart released on a ref edge: the first fb edge follows by a measured delay"""
        if self.restart_delays is None:
            raise ParameterError("a divider restart needs the measured restart spread")
        delays = self.restart_delays.delays_s
        if not 0 <= delay_index < delays.size:
            raise ParameterError("restart delay %d of %d" % (delay_index, delays.size))
        first_fb = release_s + float(delays[delay_index])
        self.last_div8 = first_fb - DIV8 / self.frequency
        self.changes = []
        self.div8_count = -1
        return first_fb
