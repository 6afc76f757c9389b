import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tr_cal.sv"
TB = ROOT / "tb"

BENCHES = {
    "tr_cal_tb": [RTL, TB / "tr_cal_analog.sv", TB / "tr_cal_tb.sv"],
    "tr_cal_reset_tb": [RTL, TB / "tr_cal_reset_tb.sv"],
}

SEARCH_RESULT = re.compile(r"RESULT failures (\d+) codes_checked (\d+) cases (\d+) done_edges (-?\d+) (-?\d+)")
RESET_RESULT = re.compile(r"RESULT reset_x (\d+) reset_failures (\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(1ps\)")


class BenchError(Exception):
    pass


def run(command, what):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{what}: {error}")
    if done.returncode != 0:
        raise BenchError(f"{what} exited with {done.returncode}:\n{done.stdout}{done.stderr}")
    return done


def compile_bench(top, sources, work):
    image = work / f"{top}.vvp"
    if image.exists():
        image.unlink()
    done = run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(s) for s in sources],
               f"iverilog of {top}")
    # Icarus reports a construct that it cannot model as "sorry" and may still write an image.
    if "sorry" in done.stdout + done.stderr:
        raise BenchError(f"iverilog of {top} left out a construct:\n{done.stdout}{done.stderr}")
    if done.stderr.strip():
        print(done.stderr.rstrip(), file=sys.stderr)
    return image


def simulate(top, image):
    """Lines of the bench; FAIL and UNKNOWN lines go to stderr, anything else unexpected is an error."""
    done = run(["vvp", "-n", str(image)], f"vvp of {top}")
    lines = done.stdout.splitlines()
    results = []
    for line in lines:
        if line.startswith("RESULT "):
            results.append(line)
        elif line.startswith("FAIL ") or line.startswith("UNKNOWN "):
            print(f"{top}: {line}", file=sys.stderr)
        elif not FINISH.fullmatch(line):
            raise BenchError(f"vvp of {top} printed a line that is not the bench's: {line!r}")
    if done.stderr.strip():
        raise BenchError(f"vvp of {top} wrote to stderr:\n{done.stderr}")
    if len(results) != 1:
        raise BenchError(f"vvp of {top} printed {len(results)} RESULT lines, expected 1")
    return results[0], lines


def count(lines, prefix):
    return sum(1 for line in lines if line.startswith(prefix))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    for sources in BENCHES.values():
        for source in sources:
            if not source.is_file():
                raise BenchError(f"missing source {source}")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    work.mkdir(parents=True, exist_ok=True)
    images = {top: compile_bench(top, sources, work) for top, sources in BENCHES.items()}

    # SEARCH BENCH
    line, lines = simulate("tr_cal_tb", images["tr_cal_tb"])
    match = SEARCH_RESULT.fullmatch(line)
    if not match:
        raise BenchError(f"unparsed result of tr_cal_tb: {line!r}")
    failures, codes, cases, done_first, done_last = (int(g) for g in match.groups())
    if count(lines, "FAIL ") != failures:
        raise BenchError(f"tr_cal_tb counts {failures} failures but printed {count(lines, 'FAIL ')} FAIL lines")
    if cases == 0:
        raise BenchError("tr_cal_tb ran no case")
    print(f"logic: {cases} searches, done {done_first} to {done_last} clock edges after reset release",
          file=sys.stderr)

    # RESET TEST
    line, lines = simulate("tr_cal_reset_tb", images["tr_cal_reset_tb"])
    match = RESET_RESULT.fullmatch(line)
    if not match:
        raise BenchError(f"unparsed result of tr_cal_reset_tb: {line!r}")
    reset_x, reset_failures = (int(g) for g in match.groups())
    if count(lines, "FAIL ") != reset_failures:
        raise BenchError(f"tr_cal_reset_tb counts {reset_failures} failures but printed "
                         f"{count(lines, 'FAIL ')} FAIL lines")
    if (reset_x == 0) != (count(lines, "UNKNOWN ") == 0):
        raise BenchError(f"tr_cal_reset_tb counts {reset_x} unknown bits but printed "
                         f"{count(lines, 'UNKNOWN ')} UNKNOWN lines")

    # Wrong reset values and a late done in the reset test count as failures of the logic bench.
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic: {failures} search failures, {reset_failures} reset failures; "
          f"{cpu.ru_utime + cpu.ru_stime:.2f} s CPU in iverilog and vvp", file=sys.stderr)
    print(f"failures = {failures + reset_failures}")
    print(f"codes_checked = {codes}")
    print(f"reset_x = {reset_x}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
