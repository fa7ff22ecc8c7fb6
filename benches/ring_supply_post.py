import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter
from ringadc.records import read_wrdata, setting

# both runs start from their own operating point, and the rings are up and settled 60 ns after it
WINDOW = converter.Window(60e-9, 160e-9, None)


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    low = float(setting("SIGNOFF_VDD_LOW"))
    high = float(setting("SIGNOFF_VDD_HIGH"))
    at_low = read_wrdata(folder / "ring_supply_0")
    at_high = read_wrdata(folder / "ring_supply_1")
    shifts = []
    for ring in converter.RINGS:
        f_low = converter.ring_frequency(at_low, ring, low, WINDOW)
        f_high = converter.ring_frequency(at_high, ring, high, WINDOW)
        shift = (f_high - f_low) / f_low * 100
        print(f"f_{ring}_low_mhz = {f_low / 1e6:.4f}")
        print(f"f_{ring}_high_mhz = {f_high / 1e6:.4f}")
        print(f"shift_{ring}_pct = {shift:.4f}")
        shifts.append(abs(shift))
    print(f"shift_pct = {max(shifts):.4f}")


if __name__ == "__main__":
    main()
