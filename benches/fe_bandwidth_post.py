import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ringadc import converter, response
from ringadc.records import read_wrdata, setting

LEVELS = ("0.6", "0.65", "0.7", "0.75", "0.8", "0.85", "0.9", "0.95", "1.0")


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    responses = {}
    for level in LEVELS:
        record = read_wrdata(folder / f"fe_bandwidth_{level}", ["frequency", *(f"mag(i(vring_{ring}))" for ring in converter.RINGS)])
        for ring in converter.RINGS:
            responses[f"bw_{ring}_{level.replace('.', 'p')}_mhz"] = (record["frequency"], record[f"mag(i(vring_{ring}))"])
    for name, value in response.bandwidth_figures(responses).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
