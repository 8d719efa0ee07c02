"""Duty-cycle monitor as the logic sees it: one latch decision per comparison."""

DAC_LOW = 0.34
DAC_HIGH = 0.66
DAC_STEPS = 64
CODE_MID = 64
CODE_STEP = 0.0025


class MonitorModel:
    """Integrators and StrongARM latch reading a clock of known duty.

    offset is the latch's and integrators' offset in duty units; it adds to the duty that the
    latch sees in both readings, because swap exchanges the clock phases ahead of the same latch.
    """

    def __init__(self, duty, offset=0.0):
        if not 0.0 < duty < 1.0:
            raise ValueError(f"duty {duty} outside 0 to 1")
        self.duty = duty
        self.offset = offset

    def threshold(self, dac):
        if not 0 <= dac < DAC_STEPS:
            raise ValueError(f"dac code {dac} outside 0..63")
        return DAC_LOW + (DAC_HIGH - DAC_LOW) * dac / DAC_STEPS

    def decide(self, dac, swap):
        seen = (1.0 - self.duty) if swap else self.duty
        return 1 if seen + self.offset > self.threshold(dac) else 0

    def search(self, swap):
        result = 0
        for bit in reversed(range(6)):
            trial = result | (1 << bit)
            if self.decide(trial, swap):
                result = trial
        return result

    def expected_code(self):
        return self.search(False) - self.search(True) + CODE_MID


def code_to_duty(code):
    return DAC_LOW + CODE_STEP * code
