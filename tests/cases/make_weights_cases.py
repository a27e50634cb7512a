"""Writes the weights_*.dat tables in this folder. Run from anywhere; the outputs are committed."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
BINARY = [2.0 ** bit for bit in range(8)]

# the deck's timing: first sample, cycle, and the two readings of each sample
FIRST = 250e-6
CYCLE = 125e-6
READS = (62.5e-6 + 10e-6, 62.5e-6 + 21e-6)

# plate levels: both plates start from the same vcm, and the top plate keeps a charge injection
# offset of its own sample; the two samples of the gain pair share theirs
VCM = 0.5436
INJECTION = -0.00021
SAMPLE_SPREAD = 20e-6
DRIFT = 2.0  # V/s on both plates, common to top and refp


def schedule():
    rows = [(code, 2 ** carry) for carry in range(8) for code in (2 ** carry - 1, 2 ** carry)]
    return rows + [(16, 8), (8, 8), (16, 24), (24, 24)]


def level(weights, code):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def weights_case(name, weights, gain=0.95, vref=0.9, bend=0.0):
    """bend compresses the plate's step far from vcm: by that share at 64 LSB, growing as its square"""
    lsb = vref / 256

    def plate(offset_lsb):
        return gain * offset_lsb * (1 - bend * (offset_lsb / 64) ** 2) * lsb

    rows = []
    for number, (code, sampled) in enumerate(schedule()):
        cycle = number // 2
        when = FIRST + cycle * CYCLE + READS[number % 2]
        vin = sampled * lsb
        offset = INJECTION + (SAMPLE_SPREAD * (cycle % 3 + 1) if cycle < 8 else 0.0)
        refp = VCM + DRIFT * when
        top = refp + offset + plate(level(weights, code) - sampled)
        rows.append([when, number, code, vin, vref, top, refp])

    # the deck's second passes: a carry code read more than 2 LSB from vcm is read again on a
    # sample of its own at the level that its last reading implies, with the gain as measured
    measured = ((rows[16][5] - rows[16][6]) - (rows[18][5] - rows[18][6])) / (rows[18][3] - rows[16][3])
    latest = list(range(16))
    cycle = 10
    for _ in range(2):
        for entry in range(16):
            last = rows[latest[entry]]
            shift = (last[5] - last[6]) / measured
            if abs(shift) > 2 * lsb:
                code = last[2]
                when = FIRST + cycle * CYCLE + READS[0]
                vin = last[3] + shift
                refp = VCM + DRIFT * when
                top = refp + INJECTION + SAMPLE_SPREAD * (cycle % 3 + 1) + plate(level(weights, code) - vin / lsb)
                latest[entry] = len(rows)
                rows.append([when, entry, code, vin, vref, top, refp])
                cycle += 1

    with open(HERE / name, "w", encoding="ascii") as out:
        out.write(" time entry code vin_v vref_v top_v refp_v\n")
        for row in rows:
            out.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def changed(**groups):
    weights = list(BINARY)
    for key, value in groups.items():
        weights[int(key[1:])] = value
    return weights


def main():
    weights_case("weights_ideal.dat", BINARY)
    weights_case("weights_bit7_low.dat", changed(w7=127.5))
    weights_case("weights_low_bits.dat", changed(w0=1.1, w1=2.3), gain=0.93, vref=1.1)
    weights_case("weights_high_bits.dat", changed(w6=63.9, w7=128.3), gain=0.97, vref=1.0)

    # the drive lines of the 128-unit and 64-unit groups exchanged
    weights_case("weights_swapped.dat", changed(w6=128.0, w7=64.0))

    # the same array on a plate whose step is 3% short at 64 LSB from vcm
    weights_case("weights_swapped_bent.dat", changed(w6=128.0, w7=64.0), bend=0.03)


if __name__ == "__main__":
    main()
