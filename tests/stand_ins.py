"""Stand-in simulator handles"""


class Simulated:
    """The simulator object behind a handle, which gives its value as a bit string"""

    def __init__(self, bits):
        self.bits = bits

    def get_signal_val_binstr(self):
        return self.bits


class Handle:
    """A port handle that keeps every value written to it"""

    def __init__(self, bits="0"):
        self.value = None
        self.writes = []
        self._handle = Simulated(bits)

    def __setattr__(self, name, value):
        if name == "value" and value is not None:
            self.writes.append(value)
        object.__setattr__(self, name, value)
