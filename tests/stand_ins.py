"""Stand-in simulator handles"""


class Simulated:
    """The simulator object behind a handle, which gives its value as a bit string"""

    def __init__(self, bits, owner):
        self.bits = bits
        self.owner = owner

    def get_signal_val_binstr(self):
        return self.bits

    def set_signal_val_int(self, action, value):
        if action != 0:
            raise ValueError("only deposits are expected, not action %r" % action)
        self.owner.value = value


class Handle:
    """A port handle that keeps every value written to it"""

    def __init__(self, bits="0"):
        self.value = None
        self.writes = []
        self._handle = Simulated(bits, self)

    def __setattr__(self, name, value):
        if name == "value" and value is not None:
            self.writes.append(value)
        object.__setattr__(self, name, value)
