import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl/decimator.sv"
BENCH = ROOT / "benches/decimator_bench.sv"
FIGURES = ("clocks", "words", "failures", "unknown_outputs")

# the reference model updates at the clock edge and is read mid-cycle, and the bench drives the reset
# as a plain signal, so these rules of synthesizable code are waived for the bench alone
BENCH_WAIVERS = ["-Wno-BLKSEQ", "-Wno-PROCASSINIT", "-Wno-SYNCASYNCNET"]


class BenchError(RuntimeError):
    """The bench could not be linted, built or run, or printed no figures."""


def call(command, folder):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} is not installed") from None
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed: {(done.stdout + done.stderr).strip()[-800:]}")
    return done.stdout


def figures(text):
    """The bench's figures from its log, each printed once as 'name = integer'."""
    found = {}
    for name in FIGURES:
        values = re.findall(rf"^{name} = (-?\d+)$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the bench printed {name} {len(values)} times")
        found[name] = int(values[0])
    if found["words"] <= 0 or found["clocks"] <= 0:
        raise BenchError("the bench judged no word")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/decimator_bench")
    folder.mkdir(parents=True, exist_ok=True)

    # lint
    call(["verilator", "--lint-only", "-Wall", str(RTL)], folder)
    call(["verilator", "--lint-only", "-Wall", *BENCH_WAIVERS, "--timing", "--top-module", "decimator_bench",
          str(BENCH), str(RTL)], folder)

    # simulation
    image = folder / "decimator_bench.vvp"
    call(["iverilog", "-g2012", "-o", str(image), str(RTL), str(BENCH)], folder)
    log = call(["vvp", "-n", str(image)], folder)
    (folder / "decimator_bench.log").write_text(log)

    for name, value in figures(log).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"decimator_bench: {error}", file=sys.stderr)
        sys.exit(1)
