import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter
from ringadc.records import read_wrdata, setting

# the front end and the rings settle within about 100 ns of enable, and the clock runs throughout
START = 100e-9
STOP = 200e-9

# the dividers draw from vin and vref, ahead of their series resistors
BLOCKS = {
    "dividers": {"i(vvin)": "v(vin_source)", "i(vvref)": "v(vref_source)"},
    "front": {"i(vvdd_front)": "vdd"},
    "core": {"i(vvdd_core)": "vdd"},
    "fdc": {"i(vvdd_fdc)": "vdd"},
    "clock": {"i(vvdd_clock)": "vdd"},
}


def main():
    vdd = float(setting("SIGNOFF_VDD"))
    record = read_wrdata(Path(setting("SIGNOFF_DIR")) / "adc_power")
    total = 0.0
    for block, supplies in BLOCKS.items():
        supplies = {current: vdd if voltage == "vdd" else voltage for current, voltage in supplies.items()}
        power = converter.mean_power(record, supplies, START, STOP)
        total += power
        print(f"power_{block}_mw = {power * 1e3:.4f}")
    print(f"power_total_mw = {total * 1e3:.4f}")


if __name__ == "__main__":
    main()
