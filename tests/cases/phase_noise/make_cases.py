"""Synthetic simulator outputs for the phase-noise tests"""

import math
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
HEADER = "# written by tests/cases/phase_noise/make_cases.py (python3 tests/cases/phase_noise/make_cases.py)"

# single-pole spectrum of the ring case
DENSITY = 20e-9
POLE = 500e6
LOW = 1e6
HIGH = 100e9
POINTS_PER_DECADE = 20

MOS_PARTS = ("1overf", "id", "rd", "rs")


def write(name, lines):
    path = HERE / name
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def mos(path, value):
    # a MOS device and its parts, the parts summing to it in power
    name = f"onoise.m.{path}.msky130_fd_pr__nfet_01v8"
    lines = [f"{name} = {value:.6e}", f"{name}.1overf = {value * 0.8:.6e}", f"{name}.id = {value * 0.6:.6e}"]
    return lines + [f"{name}.{part} = 0.000000e+00" for part in MOS_PARTS[2:]]


def resistor(path, value):
    name = f"onoise_r.{path}"
    return [f"{name} = {value:.6e}", f"{name}_1overf = 0.000000e+00", f"{name}_thermal = {value:.6e}"]


def tail_lines(filter_noise=1.8e-11, spectrum="6.000000e-10", sections=("reference", "tail")):
    """Reference noise of 30 pA/rtHz into tref; the tails' 600 pA/rtHz is 50 pA/rtHz over 12."""
    lines = ["i(vsense_reference) = 1.500000e-04", "i(vsense_tail) = 1.710000e-03", "v(tref) = 7.750000e-01"]
    if "reference" in sections:
        lines += ["section reference", "frequency = 1.000000e+06", "inoise_spectrum = 1.000000e-06"]
        lines += mos("xbias.xmn1", 2.4e-11) + resistor("xbias.xrfiltp.rbody", filter_noise)
        lines += resistor("xbias.xrfiltp.rhead", 1e-13)
        lines += ["onoise_rctrl = 1.000000e-13", "onoise_rctrl_thermal = 1.000000e-13", "onoise_spectrum = 3.000000e-11"]
    if "tail" in sections:
        # tail array 480 and bias mirror 360 pA/rtHz at the tails, 40 and 30 over 12
        lines += ["section tail", "frequency = 1.000000e+06"]
        lines += mos("xtail.xmd", 4.8e-10) + mos("xbias.xmn1", 3.6e-10)
        lines += [f"onoise_spectrum = {spectrum}"]
    return lines


def ring_spectrum(density=DENSITY, pole=POLE, low=LOW, high=HIGH):
    decades = round(math.log10(high / low))
    frequency = np.geomspace(low, high, decades * POINTS_PER_DECADE + 1)
    return frequency, density / np.sqrt(1 + (frequency / pole) ** 2)


def ring_total(density=DENSITY, pole=POLE, low=LOW, high=HIGH):
    return density * math.sqrt(pole * (math.atan(high / pole) - math.atan(low / pole)))


def spectrum_lines(frequency, density):
    return [f"{f:.8e} {d:.8e}" for f, d in zip(frequency, density)]


def main():
    write("tail.txt", tail_lines())
    write("tail_silent_resistor.txt", tail_lines(filter_noise=0.0))
    write("tail_garbled.txt", tail_lines(spectrum="6.00000e-1O"))
    write("tail_no_tail_section.txt", tail_lines(sections=("reference",)))

    total = ring_total()
    write("ring_op.txt", ["v(p3) = 1.233000e+00", "v(n3) = 1.233000e+00", "v(crossing) = 1.233000e+00",
                          f"onoise_total = {total:.6e}"])
    write("ring_unbalanced_op.txt", ["v(p3) = 1.236000e+00", "v(n3) = 1.230000e+00",
                                     "v(crossing) = 1.233000e+00", f"onoise_total = {total:.6e}"])
    write("ring_total_doubled_op.txt", ["v(p3) = 1.233000e+00", "v(n3) = 1.233000e+00",
                                        "v(crossing) = 1.233000e+00", f"onoise_total = {2 * total:.6e}"])
    write("ring_spectrum.txt", spectrum_lines(*ring_spectrum()))
    write("ring_spectrum_short.txt", spectrum_lines(*ring_spectrum(high=10e9)))
    write("ring_spectrum_flat.txt", spectrum_lines(*ring_spectrum(pole=1e12)))


if __name__ == "__main__":
    main()
