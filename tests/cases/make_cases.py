"""Writes the synthetic waveform tables in this folder. Run from anywhere; the outputs are committed."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
EDGE = 10e-9
PERIOD = 62.5e-6
HALF = PERIOD / 2
ENABLE = 100e-6
FIRST_SAMPLE = 625e-6
INPUTS = [0.4733, 0.9, 0.1, 0.74, 0.26, 0.58, 0.42, 0.8467, 0.1533, 0.6867, 0.3133, 0.6333, 0.3667,
          0.7933, 0.2067, 0.5267]


def sar(vin, vref, inverted=False, scale=1.0):
    code = 0
    for bit in range(7, -1, -1):
        trial = code | (1 << bit)
        keep = vin > trial / 256 * vref * scale
        if keep != inverted:
            code = trial
    return code


class Step:
    """A signal made of level changes with EDGE ramps."""

    def __init__(self, initial):
        self.changes = [(0.0, initial)]

    def set(self, when, level):
        self.changes.append((when, level))

    def breakpoints(self):
        return [t for t, _ in self.changes] + [t + EDGE for t, _ in self.changes]

    def __call__(self, when):
        level = self.changes[0][1]
        for start, target in self.changes[1:]:
            if when >= start + EDGE:
                level = target
            elif when > start:
                return level + (target - level) * (when - start) / EDGE
        return level


def conversion_case(name, codes=None, inverted=False, scale=1.0, plates=None, vdd=1.0):
    signals = {column: Step(0.0) for column in ["en_v", "smp_clkb_v", "drdy_v"]}
    signals["vin_v"] = Step(INPUTS[0])
    signals["smp_clkb_v"] = Step(vdd)
    signals["top_v"] = Step(0.0)
    signals["refp_v"] = Step(0.0)
    bits = {bit: Step(0.0) for bit in range(8)}
    signals["en_v"].set(ENABLE, vdd)

    # the wake-up sample one clock before the first conversion
    signals["smp_clkb_v"].set(FIRST_SAMPLE - PERIOD, 0.0)
    signals["smp_clkb_v"].set(FIRST_SAMPLE - HALF, vdd)
    for number, vin in enumerate(INPUTS):
        sample = FIRST_SAMPLE + number * 1e-3
        ready = sample + 10 * PERIOD + HALF
        if number:
            signals["vin_v"].set(300e-6 + number * 1e-3, vin)
        signals["smp_clkb_v"].set(sample, 0.0)
        signals["smp_clkb_v"].set(sample + HALF, vdd)
        top, refp = plates[number] if plates else (0.5, 0.5)
        signals["top_v"].set(sample, top)
        signals["refp_v"].set(sample, refp)
        code = codes[number] if codes else sar(vin, vdd, inverted, scale)
        for bit in range(8):
            bits[bit].set(ready, vdd if code >> bit & 1 else 0.0)
        signals["drdy_v"].set(ready, vdd)
        signals["drdy_v"].set(ready + PERIOD, 0.0)

    stop = FIRST_SAMPLE + 16e-3
    times = sorted({0.0, stop, *[t for s in [*signals.values(), *bits.values()] for t in s.breakpoints()]})
    columns = ["en_v", "vin_v", "smp_clkb_v", "drdy_v", "top_v", "refp_v", "vdd_v", "vref_v",
               "q_vdd", "q_vref"] + [f"d{bit}" for bit in range(7, -1, -1)]
    with open(HERE / name, "w", encoding="ascii") as out:
        out.write(" ".join(["time"] + columns) + "\n")
        for when in times:
            row = [signals[c](when) for c in columns[:6]] + [vdd, vdd, 150e-9 * when, 50e-9 * when]
            row += [bits[bit](when) for bit in range(7, -1, -1)]
            out.write(" ".join(f"{value:.7e}" for value in [when] + row) + "\n")


def booster_case(name, peaks, droops, vdd=0.9, phases=8):
    rows = [(0.0, vdd, vdd)]
    for number in range(phases):
        start = 100e-6 + number * PERIOD
        peak, droop = peaks[number % len(peaks)], droops[number % len(droops)]
        # falls by droop in the 15 us after the edge
        rows += [(start, vdd, vdd), (start + EDGE, peak, 0.0),
                 (start + HALF - EDGE, peak - droop * (HALF - 2 * EDGE) / 15e-6, 0.0), (start + HALF, vdd, vdd)]
    rows.append((100e-6 + phases * PERIOD, vdd, vdd))
    with open(HERE / name, "w", encoding="ascii") as out:
        out.write("time vaab_v clkb_v vdd_v\n")
        for when, vaab, clkb in rows:
            out.write(f"{when:.9e} {vaab:.9e} {clkb:.9e} {vdd:.9e}\n")


def main():
    conversion_case("conversion_ideal.dat")
    conversion_case("conversion_swapped_comparator.dat", inverted=True)
    conversion_case("conversion_half_reference.dat", scale=2.0)
    ideal = [sar(vin, 1.0) for vin in INPUTS]

    # one reversal: the codes of 0.42 V and 0.4733 V exchanged
    reversed_pair = list(ideal)
    first, second = INPUTS.index(0.42), INPUTS.index(0.4733)
    reversed_pair[first], reversed_pair[second] = ideal[second], ideal[first]
    conversion_case("conversion_one_reversal.dat", codes=reversed_pair)

    # errors of +2 and -3 on two inputs, in both orders of input value
    low, high = INPUTS.index(0.1), INPUTS.index(0.9)
    plus_low = list(ideal)
    plus_low[low] += 2
    plus_low[high] -= 3
    conversion_case("conversion_errors_plus_low.dat", codes=plus_low)
    minus_low = list(ideal)
    minus_low[low] -= 3
    minus_low[high] += 2
    conversion_case("conversion_errors_minus_low.dat", codes=minus_low)

    plates = [(0.5, 0.5)] * 16
    plates[0] = (0.12, 0.13)
    plates[5] = (0.61, 0.62)
    conversion_case("conversion_plates.dat", plates=plates)

    booster_case("booster_rising_droop.dat", peaks=[1.75], droops=[0.02, 0.05])
    booster_case("booster_falling_droop.dat", peaks=[1.75], droops=[0.05, 0.02])
    booster_case("booster_low_then_high.dat", peaks=[1.70, 1.76], droops=[0.03])
    booster_case("booster_high_then_low.dat", peaks=[1.76, 1.70], droops=[0.03])


if __name__ == "__main__":
    main()
