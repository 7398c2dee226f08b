#!/usr/bin/env python3
"""Digital stimulus for the column benches, written as XSPICE d_source vector files."""
import argparse
import sys
from pathlib import Path

PERIOD = 400e-9
CHANGE = 60e-9  # after the clock rise, inside the 40 to 180 ns window
WRITE_STEP = 60e-9
ROWS = 16
MID_CODE = 16
BITS = 5
PINS = (["PD", "TRIM_MODE", "SELECT"] + [f"TRIM{bit}" for bit in range(BITS - 1, -1, -1)] + ["BL", "BLB"]
        + [f"WL{row}" for row in range(ROWS)] + [f"ACT{row}" for row in range(ROWS)])
# the co-simulated logic can lose one of two input edges that arrive together, so code bits move apart
BIT_SKEW = 5e-9


class Vectors:
    def __init__(self, code=MID_CODE):
        self.initial = dict.fromkeys(PINS, 0)
        self.initial.update({f"TRIM{bit}": code >> bit & 1 for bit in range(BITS)})
        self.changes = []
        self.samples = []

    def set(self, time, **pins):
        for name, value in pins.items():
            if name not in self.initial:
                raise KeyError(name)
        self.changes.append((time, {name: int(value) for name, value in pins.items()}))

    def activations(self, time, bits):
        self.set(time, **{f"ACT{row}": bits >> row & 1 for row in range(ROWS)})

    def code(self, time, code):
        """Drives the tester's code on the TRIM pins, one bit at a time."""
        for bit in range(BITS):
            self.set(time + bit * BIT_SKEW, **{f"TRIM{bit}": code >> bit & 1})

    def write(self, start, weights):
        """Writes every row, one word line pulse a row; returns the end time."""
        time = start
        for row in range(ROWS):
            bit = weights >> row & 1
            self.set(time, BL=bit, BLB=1 - bit)
            self.set(time + 10e-9, **{f"WL{row}": 1})
            self.set(time + 40e-9, **{f"WL{row}": 0})
            time += WRITE_STEP
        return time

    def events(self):
        """Pin states in time order; changes at one instant apply in the order they were set."""
        state = dict(self.initial)
        events = [(0.0, dict(state))]
        for time, pins in sorted(self.changes, key=lambda change: change[0]):
            state.update(pins)
            if abs(events[-1][0] - time) < 1e-15:
                events[-1] = (events[-1][0], dict(state))
            else:
                events.append((time, dict(state)))
        return events

    def text(self):
        lines = ["* " + " ".join(PINS)]
        for time, state in self.events():
            lines.append(f"{time:.4e} " + " ".join(f"{state[name]}s" for name in PINS))
        return "\n".join(lines) + "\n"


WAKE_SAMPLES = 4
LONG_POWER_DOWN = 5
RELEASES = (40e-9, 180e-9)
GLITCH_COUNT = 8
# the power-on release comes late in the first cycle, after the bench reference has mostly settled;
# the writes go on after it, and the first static sample (cycle 3) is still a microsecond later
POWER_ON_RELEASE = 160e-9
FIRST_SAMPLE = 3


def cycle(index, offset=0.0):
    return index * PERIOD + offset


def power_on(vectors, weights=None):
    vectors.set(0.0, PD=1)
    if weights is not None:
        vectors.write(20e-9, weights)
    vectors.set(cycle(0, POWER_ON_RELEASE), PD=0)


def column(weights=0xB2E5, patterns=(0xFFFF, 0x0000, 0xAAAA, 0x5555, 0x0F0F, 0xFFFF)):
    """Write, read back one-hot against a count-0 sample, trim with every activation high and a
    power-down inside the search, hand that code over, trim again with every activation low, hand
    the second code over, popcount."""
    vectors = Vectors()
    power_on(vectors, weights)
    expected = [(FIRST_SAMPLE, 0)]
    for row in range(ROWS):
        vectors.activations(cycle(FIRST_SAMPLE + row, CHANGE), 1 << row)
        expected.append((FIRST_SAMPLE + 1 + row, weights >> row & 1))

    # first search with every activation high, cut after its first decision by a power-down of one
    # cycle and run again after wake
    search = FIRST_SAMPLE + ROWS
    vectors.activations(cycle(search, CHANGE), 0xFFFF)
    vectors.set(cycle(search, CHANGE), TRIM_MODE=1)
    vectors.set(cycle(search + 2, CHANGE), PD=1)
    vectors.set(cycle(search + 3, CHANGE), PD=0)

    # the first code handed over as soon as TRIM_DONE rises and sampled at count 0; the tester's
    # pins follow TRIM_CODE from here on
    vectors.set(cycle(search + 11, CHANGE), SELECT=1)
    vectors.activations(cycle(search + 12, CHANGE), 0)
    vectors.set(cycle(search + 12, CHANGE), TRIM_MODE=0)
    expected.append((search + 13, 0))

    # second search with every activation low, then its code handed over
    second = search + 13
    vectors.set(cycle(second, CHANGE), TRIM_MODE=1)
    vectors.set(cycle(second + 7, CHANGE), TRIM_MODE=0)
    expected.append((second + 8, 0))
    for index, bits in enumerate(patterns):
        vectors.activations(cycle(second + 8 + index, CHANGE), bits)
        expected.append((second + 9 + index, bin(bits & weights).count("1")))
    return vectors, expected, second + 9 + len(patterns)


def wake(weights=0x00FF, codes=(MID_CODE, 0, 31), releases=RELEASES):
    """Count 8 applied in power-down; for each fused code, a release at each end of the window,
    each after a long power-down. The later release of a code takes one sample less, because the
    deck judges it against the level on which the code's first release settled."""
    vectors = Vectors(codes[0])
    vectors.set(0.0, PD=1)
    vectors.write(20e-9, weights)
    vectors.activations(cycle(3, CHANGE), 0xFFFF)
    expected = []
    release = LONG_POWER_DOWN
    for code in codes:
        for index, offset in enumerate(releases):
            if release > LONG_POWER_DOWN:
                vectors.set(cycle(release - LONG_POWER_DOWN, CHANGE), PD=1)
                vectors.code(cycle(release - LONG_POWER_DOWN, CHANGE + 20e-9), code)
            vectors.set(cycle(release, offset), PD=0)
            samples = WAKE_SAMPLES if index == 0 else WAKE_SAMPLES - 1
            expected += [(release + 1 + sample, 8) for sample in range(samples)]
            release += samples + LONG_POWER_DOWN
    return vectors, expected, release - LONG_POWER_DOWN + 1


def supply(weights=0xFFFF):
    """Alternating counts 16 and 0 for ten cycles after wake."""
    vectors = Vectors()
    power_on(vectors, weights)
    expected = []
    for index in range(12):
        bits = 0xFFFF if index % 2 == 0 else 0
        vectors.activations(cycle(1 + index, CHANGE), bits)
        expected.append((2 + index, 16 if bits else 0))
    return vectors, expected, 13


def pd(weights=0xB2E5):
    """Two active cycles, then 10 us of power-down, then wake with the logic as gates."""
    vectors = Vectors()
    vectors.set(0.0, PD=1)
    vectors.write(20e-9, weights)
    vectors.set(cycle(3, CHANGE), PD=0)
    vectors.set(cycle(5, CHANGE), PD=1)
    vectors.set(cycle(30, CHANGE), PD=0)
    return vectors, [], 33


def zero():
    """The trim procedure on a fresh die: power-on with PD high and the weights as they come up, every
    activation low, count 0 at mid code, trim, then count 0 with the fused code."""
    vectors = Vectors()
    power_on(vectors)
    vectors.set(cycle(FIRST_SAMPLE, CHANGE), TRIM_MODE=1)
    vectors.set(cycle(FIRST_SAMPLE + 6, CHANGE), SELECT=1)
    vectors.set(cycle(FIRST_SAMPLE + 7, CHANGE), TRIM_MODE=0)
    return vectors, [(FIRST_SAMPLE, 0), (FIRST_SAMPLE + 8, 0)], FIRST_SAMPLE + 8


def startup():
    """Every pin low: PD low through the supply ramp."""
    return Vectors(), [], 0


def mac_trim():
    """Power-on pulse, wake and one trim search; TRIM_DONE rises at the CLKD edge of cycle 8."""
    vectors = Vectors()
    power_on(vectors)
    vectors.set(cycle(1, CHANGE), TRIM_MODE=1)
    return vectors, [], 9


def mac_count(code=MID_CODE, weights=0xFFFF, upset=GLITCH_COUNT, counts=range(ROWS + 1)):
    """Every weight 1, then the counts with the fused code on the TRIM pins. In the compute
    phase before count UPSET is sampled, the TRIM pins carry another code and are restored in the
    reset phase that follows, so that sample shows the recovery."""
    vectors = Vectors(code)
    power_on(vectors, weights)
    expected = []
    index = FIRST_SAMPLE - 1
    for count in counts:
        if count == upset:
            vectors.activations(cycle(index, CHANGE), (1 << count) - 1)
            vectors.code(cycle(index, 250e-9), code ^ 0b10101)
            index += 1
        vectors.activations(cycle(index, CHANGE), (1 << count) - 1)
        if count == upset:
            vectors.code(cycle(index, CHANGE + 20e-9), code)
        expected.append((index + 1, count))
        index += 1
    return vectors, expected, index + 1


ROUND_SEARCHES = 7
ROUND_CYCLES = 7


def round_case(codes=range(14, 19), searches=ROUND_SEARCHES):
    """Wake, a staircase of codes in normal operation at count 0, then one search a reference level;
    the deck moves the comparator's reference between searches. TRIM_MODE falls in the cycle in which
    TRIM_DONE rises, so that the next CLKD edge rearms the search."""
    codes = list(codes)
    vectors = Vectors(codes[0])
    power_on(vectors)
    expected = []
    for index, code in enumerate(codes):
        vectors.code(cycle(FIRST_SAMPLE - 1 + index, CHANGE), code)
        expected.append((FIRST_SAMPLE + index, 0))
    start = FIRST_SAMPLE - 1 + len(codes)
    for search in range(searches):
        vectors.set(cycle(start + search * ROUND_CYCLES, CHANGE), TRIM_MODE=1)
        vectors.set(cycle(start + search * ROUND_CYCLES + 6, CHANGE), TRIM_MODE=0)
    return vectors, expected, start + searches * ROUND_CYCLES


BENCHES = {"column": column, "startup": startup, "wake": wake, "supply": supply, "pd": pd, "zero": zero, "mac_trim": mac_trim, "mac_count": mac_count, "round": round_case}


def write_file(path, vectors):
    Path(path).write_text(vectors.text())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("output")
    args = parser.parse_args(argv)
    vectors, expected, cycles = BENCHES[args.bench]()
    write_file(args.output, vectors)
    for index, count in expected:
        print(f"sample {index} count {count}")
    print(f"cycles {cycles}")


if __name__ == "__main__":
    sys.exit(main())
