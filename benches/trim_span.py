import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import trim  # noqa: E402
from measure import expected_code  # noqa: E402

# the span's two ends, each a little inside the code it should land on
REFERENCES = (("bottom", 0.93), ("top", 1.07))


def main():
    folder = os.environ["SIGNOFF_DIR"]
    figures = {}
    for end, reference in REFERENCES:
        place = os.path.join(folder, end)
        os.makedirs(place, exist_ok=True)
        try:
            (found, outputs, trials), _ = trim.run(place, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                   float(os.environ["SIGNOFF_VDD"]), irefcal=reference * 1e-6,
                                                   logic=float(os.environ["SIGNOFF_VDDD"]))
            codes = trim.figures_of(found, outputs, trials)
        except (RuntimeError, OSError, ValueError) as error:
            trim.write_cpu_seconds(folder)
            sys.exit(f"{end} end: {error}")
        expected = expected_code(reference)
        for name in ("low", "high"):
            figures[f"{end}_code_{name}"] = codes[f"code_{name}"]
        figures[f"{end}_expected_code"] = expected
        figures[f"{end}_miss"] = max(abs(codes[f"code_{name}"] - expected) for name in ("low", "high"))

    trim.write_cpu_seconds(folder)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
