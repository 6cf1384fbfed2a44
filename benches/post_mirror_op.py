import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from measure import check_solved, read_log_values

BOLTZMANN_OVER_CHARGE = 8.617333262e-5


def inversion_coefficient(gm, gmb, ids, temp_c):
    """Inversion coefficient from an operating point, by the EKV relation gm n Ut / Id = 2 / (1 + sqrt(1 + 4 IC))."""
    if ids <= 0 or gm <= 0 or gmb < 0:
        raise ValueError(f"no forward operating point (gm {gm:g}, gmb {gmb:g}, ids {ids:g})")
    slope = 1 + gmb / gm
    thermal = BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
    ratio = gm * slope * thermal / ids
    if not 0 < ratio <= 1:
        raise ValueError(f"gm n Ut / Id is {ratio:.4f}, outside the EKV range")
    return ((2 / ratio - 1) ** 2 - 1) / 4


def main():
    folder = os.environ["SIGNOFF_DIR"]
    names = ["unit_gm", "unit_gmb", "unit_ids", "output_gm", "output_gmb", "output_ids"]
    try:
        check_solved(os.path.join(folder, "run.log"))
        temp = float(os.environ["SIGNOFF_TEMP"])
        values = read_log_values(os.path.join(folder, "run.log"), names)
        unit = inversion_coefficient(values["unit_gm"], values["unit_gmb"], values["unit_ids"], temp)
        output = inversion_coefficient(values["output_gm"], values["output_gmb"], values["output_ids"], temp)
    except (KeyError, ValueError) as error:
        sys.exit(f"mirror_op: {error}")
    print(f"unit_ic = {unit:.4g}")
    print(f"output_ic = {output:.4g}")


if __name__ == "__main__":
    main()
