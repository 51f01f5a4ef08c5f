#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import parameters  # noqa: E402

PHASES = ("000", "120", "240")
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                     r"mismatched|cannot open|unable to open|undefined parameter|no such command", re.I | re.M)

# Icarus cannot step back when ngspice rejects a step after a digital event; it holds
# its time until ngspice passes it again, so such an event moves by under one rejected step
REVERSAL = re.compile(r"^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$", re.M)


def inline(path):
    return parameters.inline(path, ROOT)


def run(folder, template, prefix, phase):
    title, *body = inline(template)
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    deck = folder / f"{prefix}_c{phase}.sp"
    wave_name = f"{prefix}_c{phase}.wave"
    deck.write_text("\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *[line.replace("wave.dat", wave_name) for line in body[:end]],
        f".param theta={int(phase)}",
        ".end",
    ]) + "\n")

    log = folder / f"{prefix}_c{phase}.log"
    with open(log, "w") as handle:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    code = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    failure = FAILURE.search(REVERSAL.sub("", text))
    wave = folder / f"{prefix}_c{phase}.wave"
    if code or failure or not wave.is_file():
        reason = failure[0].strip() if failure else f"exit code {code}" if code else "no waveform written"
        raise SystemExit(f"phases: {deck.name} failed ({reason}); see {log}")
    wave.rename(folder / f"{prefix}_c{phase}.dat")
    return [f"cpu_c{phase}_s = {usage.ru_utime + usage.ru_stime:.1f}",
            f"time_reversals_c{phase} = {len(REVERSAL.findall(text))}"]


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: phases.py DECK PREFIX MEASURE-ARGS...")
    template, prefix, measure = sys.argv[1], sys.argv[2], sys.argv[3:]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # d_cosim starts its simulator once a process, so every phase is its own ngspice run
    with ThreadPoolExecutor(len(PHASES)) as pool:
        reports = list(pool.map(lambda phase: run(folder, template, prefix, phase), PHASES))
    print("\n".join(line for report in reports for line in report), flush=True)

    done = subprocess.run([sys.executable, "-m", "measure", *measure, "--dir", str(folder)], cwd=ROOT)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
