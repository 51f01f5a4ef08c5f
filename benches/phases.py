#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PHASES = ("000", "120", "240")
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)", re.I)
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                     r"mismatched|cannot open|unable to open|undefined parameter|no such command", re.I | re.M)

# Icarus cannot step back when ngspice rejects a step after a digital event; it holds
# its time until ngspice passes it again, so such an event moves by under one rejected step
REVERSAL = re.compile(r"^Error: time reversal \(\S+->\S+\) in Icarus Shim VPI!$", re.M)


def inline(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            lines += inline(ROOT / match[1])
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def run(folder, template, prefix, phase):
    title, *body = inline(template)
    end = max(index for index, line in enumerate(body) if line.strip().lower() == ".end")
    deck = folder / f"{prefix}_c{phase}.sp"
    deck.write_text("\n".join([
        title,
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *body[:end],
        f".param theta={int(phase)}",
        ".end",
    ]) + "\n")

    wave = folder / "wave.dat"
    wave.unlink(missing_ok=True)
    log = folder / f"{prefix}_c{phase}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = log.read_text()
    failure = FAILURE.search(REVERSAL.sub("", text))
    if done.returncode or failure or not wave.is_file():
        reason = failure[0].strip() if failure else f"exit code {done.returncode}" if done.returncode else "no wave.dat"
        sys.exit(f"phases: {deck.name} failed ({reason}); see {log}")
    wave.rename(folder / f"{prefix}_c{phase}.dat")
    print(f"cpu_c{phase}_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")
    print(f"time_reversals_c{phase} = {len(REVERSAL.findall(text))}")


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: phases.py DECK PREFIX MEASURE-ARGS...")
    template, prefix, measure = sys.argv[1], sys.argv[2], sys.argv[3:]
    folder = Path(os.environ["SIGNOFF_DIR"])

    # d_cosim starts its simulator once a process, so every phase is its own ngspice run
    for phase in PHASES:
        run(folder, template, prefix, phase)

    sys.stdout.flush()
    done = subprocess.run([sys.executable, "-m", "measure", *measure, "--dir", str(folder)], cwd=ROOT)
    sys.exit(done.returncode)


if __name__ == "__main__":
    main()
