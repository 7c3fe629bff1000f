"""Synthetic regulator bench outputs for the measurement tests"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
HEADER = "# written by tests/cases/regulator/make_cases.py (python3 tests/cases/regulator/make_cases.py)"

# two-pole loop whose crossover falls exactly on its second pole
LOOP_LOW = 1e3
LOOP_HIGH = 10e9
POINTS_PER_DECADE = 20
FIRST_POLE = 10e3
SECOND_POLE = 10e6
LOOP_DC = math.sqrt(2 * (1 + (SECOND_POLE / FIRST_POLE) ** 2))

# impedances on either side of the break
SOURCE_OHMS = 1e3
LOAD_OHMS = 2e3
LOAD_FARADS = 1e-12

# tuning path, inverted, with one pole
TUNING_POLE = 15e6
TUNING_DC = -0.8

# settling run
STEP = 4e-9
STOP = 6e-6
BENCH_AMPS = 20e-6
RAMP_START = 0.3e-6
RAMP = 10e-9
GATE_OFF = 1.8
GATE_FINAL = 0.6
GATE_TAU = 0.3e-6


def sweep(high=LOOP_HIGH):
    decades = round(math.log10(high / LOOP_LOW))
    return np.geomspace(LOOP_LOW, high, decades * POINTS_PER_DECADE + 1)


def two_pole(frequency, dc=LOOP_DC, first=FIRST_POLE, second=SECOND_POLE):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def injection_ratios(frequency, loop):
    """Tv and Ti at a break between a source of gain A behind SOURCE_OHMS and a load of LOAD_OHMS || LOAD_FARADS.

    The true loop gain is A ZL / (ZL + ZS), so A is chosen to give `loop`.
    Then Tv = A + ZS / ZL and Ti = (A + 1) ZL / ZS.
    """
    source = SOURCE_OHMS
    load = LOAD_OHMS / (1 + 2j * math.pi * frequency * LOAD_OHMS * LOAD_FARADS)
    forward = loop * (1 + source / load)
    return forward + source / load, (forward + 1) * load / source


def ac_lines(frequency, *vectors):
    lines = []
    for k, f in enumerate(frequency):
        line = "".join(f" {f:.8e} {v[k].real:.8e} {v[k].imag:.8e}" for v in vectors)
        lines.append(line.strip())
    return lines


def settle_lines():
    time = np.arange(0, STOP + STEP / 2, STEP)
    bench = BENCH_AMPS * np.clip((time - RAMP_START) / RAMP, 0, 1)
    start = RAMP_START + RAMP / 2
    gate = np.where(time < start, GATE_OFF, GATE_FINAL + (GATE_OFF - GATE_FINAL) * np.exp(-(time - start) / GATE_TAU))
    return [f"{t:.8e} {i:.8e} {t:.8e} {v:.8e}" for t, i, v in zip(time, bench, gate)]


def write(name, lines):
    path = HERE / name
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def main():
    frequency = sweep()
    loop = ac_lines(frequency, *injection_ratios(frequency, two_pole(frequency)))
    write("loop.txt", loop)
    write("loop_positive.txt", ac_lines(frequency, *injection_ratios(frequency, -two_pole(frequency))))
    short = sweep(high=1e6)
    write("loop_short.txt", ac_lines(short, *injection_ratios(short, two_pole(short))))

    # cut the last line short, and mistype a digit as a letter
    write("loop_truncated.txt", loop[:-1] + [" ".join(loop[-1].split()[:4])])
    garbled = list(loop)
    garbled[100] = garbled[100].replace("e+", "e+O", 1)
    write("loop_garbled.txt", garbled)

    tuning = TUNING_DC / (1 + 1j * frequency / TUNING_POLE)
    write("tuning.txt", ac_lines(frequency, tuning))
    write("tuning_short.txt", ac_lines(short, tuning[:len(short)]))
    settle = settle_lines()
    write("settle.txt", settle)
    write("settle_truncated.txt", settle[:1000] + [" ".join(settle[1000].split()[:3])])


if __name__ == "__main__":
    main()
