# -----------------------------------------------------------------------------
# make_model_cases.py  writes the broken parameter files beside it
# -----------------------------------------------------------------------------
"""Generator of the parameter-file test cases in tests/cases/model.

Run as python3 tests/cases/model/make_model_cases.py, after make params.
From model/params/typical.par it writes cut.par, the file stopped after its
first 20 values, and garbled.par, with one value turned into text. The files
are committed with this script, and each names it in its comment line.
"""

from pathlib import Path

HERE = Path(__file__).parent
SOURCE = HERE.parent.parent.parent / "model" / "params" / "typical.par"
WRITER = "# written by make_model_cases.py from model/params/typical.par"


def main():
    lines = SOURCE.read_text().splitlines()[1:]
    (HERE / "cut.par").write_text("\n".join([f"{WRITER}, cut after 20 values"] + lines[:20]) + "\n")
    garbled = [line if not line.startswith("r_ref_2") else "r_ref_2       4.9e5x"
               for line in lines]
    if garbled == lines:
        raise SystemExit(f"{SOURCE}: no r_ref_2 to garble")
    (HERE / "garbled.par").write_text("\n".join([f"{WRITER}, r_ref_2 garbled"] + garbled) + "\n")


if __name__ == "__main__":
    main()
