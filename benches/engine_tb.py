# -----------------------------------------------------------------------------
# engine_tb.py    Runs engine_tb in Icarus on every engine case
# -----------------------------------------------------------------------------
import glob
import os
import re
import subprocess
import sys

FAIL = 1000000
SOURCES = ["rtl/alongcal_engine.sv", "tb/engine_tb.sv"]
CASES = sorted(glob.glob("tests/cases/engine/*.txt"))


def figures(failures, unknown, cases):
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cases = {cases}")


def main():
    work = os.environ.get("SIGNOFF_DIR", "build/engine_tb")
    os.makedirs(work, exist_ok=True)
    image = os.path.join(work, "engine_tb.vvp")

    build = subprocess.run(["iverilog", "-g2012", "-o", image] + SOURCES,
                           capture_output=True, text=True)
    if build.returncode != 0 or not CASES:
        print(build.stdout + build.stderr)
        print("no case files" if not CASES else "iverilog failed")
        figures(FAIL, FAIL, len(CASES))
        return 1

    failures = unknown = 0
    for case in CASES:
        name = os.path.splitext(os.path.basename(case))[0]
        run = subprocess.run(["vvp", "-n", image, f"+case={case}"], capture_output=True,
                             text=True, timeout=600)
        log = run.stdout + run.stderr
        with open(os.path.join(work, name + ".log"), "w") as f:
            f.write(log)
        found = dict(re.findall(r"^(rows|failures|unknown_outputs) = (\d+)$", log, re.M))
        if run.returncode != 0 or "end of run" not in log or len(found) != 3:
            print(f"{name}: the run did not reach its end")
            figures(FAIL, FAIL, len(CASES))
            return 1
        print(f"{name}: rows {found['rows']}, failures {found['failures']}, "
              f"unknown outputs {found['unknown_outputs']}")
        failures += int(found["failures"])
        unknown += int(found["unknown_outputs"])

    figures(failures, unknown, len(CASES))
    return 0


if __name__ == "__main__":
    sys.exit(main())
