"""Synthetic model tables"""

from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "# written by tests/cases/model/make_tables.py (python3 tests/cases/model/make_tables.py)"


def write(path, lines):
    path.parent.mkdir(exist_ok=True)
    path.write_text("\n".join([HEADER, *lines]) + "\n")
    print(f"wrote {path.relative_to(HERE)}")


def linear_reference(bands=range(16), offset=0):
    # I = 80.625 + 3.75 band + 10 (VCTRL - 0.9) uA, every value exact in binary
    lines = ["band,vctrl_v,iref_ua"]
    for band in bands:
        for step in range(11):
            lines.append(f"{band},{0.4 + 0.1 * step:.1f},{75.625 + 3.75 * band + step + offset:g}")
    return lines


def main():
    # f = I / 100 GHz per uA, so f = 0.80625 + 0.0375 band + 0.1 (VCTRL - 0.9) GHz
    write(HERE / "linear" / "iref.csv", ["# I = 80.625 + 3.75 band + 10 (VCTRL - 0.9) uA", *linear_reference()])
    write(HERE / "linear" / "fcore.csv", ["# f = I / 100 GHz, I in uA", "iref_ua,f_ghz", "50,0.5", "100,1", "200,2"])

    # f = 0.1 sqrt(I) GHz, where log-log interpolation is exact and linear is not
    write(HERE / "power" / "fcore.csv", ["# f = 0.1 sqrt(I) GHz, I in uA", "iref_ua,f_ghz", "25,0.5", "100,1", "400,2"])

    # a good reference table beside the hand-garbled core table
    write(HERE / "garbled" / "iref.csv", linear_reference())

    # band 15 left out
    write(HERE / "short" / "iref.csv", ["# band 15 left out", *linear_reference(range(15))])

    # the linear tables at 1.8 V, and at 1.85 V with 1 uA more and the core 1% faster,
    # so 50 mV moves f by 0.01 f + 0.0101 GHz
    for name in ("iref.csv", "fcore.csv"):
        write(HERE / "stepped" / name, (HERE / "linear" / name).read_text().splitlines()[1:])
    write(HERE / "stepped" / "iref_stepped.csv",
          ["# 1 uA above the linear table", *linear_reference(offset=1)])
    write(HERE / "stepped" / "fcore_stepped.csv",
          ["# f = 1.01 I / 100 GHz, I in uA", "iref_ua,f_ghz", "50,0.505", "100,1.01", "200,2.02"])
    write(HERE / "stepped" / "supply.csv", ["vdd_v,stepped_vdd_v", "1.8,1.85"])


if __name__ == "__main__":
    main()
