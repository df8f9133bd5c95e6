"""The logic's trim searches (rtl/malquad_trim.sv, OP_SAR), decision by decision."""

SEL_QUAD, SEL_DUTY_I, SEL_DUTY_Q = 0, 1, 2
MSB = {SEL_QUAD: 6, SEL_DUTY_I: 3, SEL_DUTY_Q: 3}


class SearchError(Exception):
    pass


class Search:
    """one trim's search: a binary search in chop state 0, another in chop state 1, the two codes'
    mean rounded up applied. qdet's output inverts in chop state 1, so the error's sign is the
    comparator's bit XOR chop; a positive error raises the quadrature trim and lowers a duty trim.
    pending() gives the (code, chop) to decide next, or None once the code is applied; take() is the
    comparator's majority there as qdet gives it, True for high"""

    def __init__(self, which):
        if which not in MSB:
            raise SearchError(f"no trim with select {which}")
        self.which = which
        self.msb = MSB[which]
        self.top = (1 << (self.msb + 1)) - 1
        self.chop = 0
        self.bit = self.msb
        self.code = 1 << self.msb
        self.kept = []
        self.steps = []
        self.result = None
        self.at_end = False

    def pending(self):
        return None if self.result is not None else (self.code, self.chop)

    def take(self, high):
        if self.result is not None:
            raise SearchError("the search has ended")
        if high is not True and high is not False:
            raise SearchError(f"decision at code {self.code}, chop {self.chop} is {high!r}, not a bit")
        positive = high != bool(self.chop)
        up = positive if self.which == SEL_QUAD else not positive
        self.steps.append((self.chop, self.code, int(high)))
        kept = self.code if up else self.code & ~(1 << self.bit)
        if self.bit:
            self.bit -= 1
            self.code = kept | (1 << self.bit)
            return
        self.kept.append(kept)
        if self.chop == 0:
            self.chop, self.bit, self.code = 1, self.msb, 1 << self.msb
            return
        self.result = (self.kept[0] + self.kept[1] + 1) >> 1
        self.code = self.result
        self.at_end = self.result in (0, self.top)

    def run(self, decide):
        while self.pending() is not None:
            self.take(decide(*self.pending()))
        return self.result
