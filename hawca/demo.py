# ---------------------------------------------------------------------------
# demo.py : conv at typical, shown as a table of codes
# ---------------------------------------------------------------------------
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

INPUT = re.compile(r"^input ([-+]\d+\.\d+) V: code (\d+), ideal (\d+)$")
FINISHED = re.compile(r"^max_code_err = ")
CONVERSIONS = 16


def conversions(text):
    """(inputs, codes, ideal codes) of conv's log, and what is missing from it, or ""."""
    rows = [INPUT.match(line).groups() for line in text.splitlines() if INPUT.match(line)]
    if len(rows) != CONVERSIONS:
        return rows, f"{len(rows)} of {CONVERSIONS} conversions in the log"
    if not any(FINISHED.match(line) for line in text.splitlines()):
        return rows, "conv stopped before its last figures"
    return rows, ""


def table(rows):
    lines = ["Input (V)     Code  Ideal  Difference"]
    for vd, code, ideal in rows:
        lines.append(f"{vd:>10}  {code:>5}  {ideal:>5}  {int(code) - int(ideal):>+10d}")
    return "\n".join(lines)


def follow(process, folder, start):
    """Echo conv's log as it grows, less its conversion lines, until signoff ends; the log's text."""
    log, text, shown = None, "", 0
    while True:
        ended = process.poll() is not None
        if log is None:
            found = sorted(folder.glob("spec/conv/*/command.log"))
            log = found[0] if found else None
        if log is not None:
            text = log.read_text(errors="replace")
            complete = [line for line in text.splitlines(keepends=True) if line.endswith("\n")]
            shown = 0 if len(complete) < shown else shown
            for line in complete[shown:]:
                if not INPUT.match(line.strip()):
                    minutes, seconds = divmod(int(time.monotonic() - start), 60)
                    print(f"[{minutes:3d}:{seconds:02d}] {line.rstrip()}", flush=True)
            shown = len(complete)
        if ended:
            return text
        time.sleep(2)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hawca.demo")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--transients", default="1")
    parser.add_argument("--out", default="build/signoff/demo")
    args = parser.parse_args(argv)

    out = Path(args.out)
    command = [args.signoff, "sim", "signoff/hawca.toml", "conv", "--corner", "typ", "--at", "fast=1",
               "-D", f"transients={args.transients}", "--out", str(out)]
    record = out.with_suffix(".log")
    record.parent.mkdir(parents=True, exist_ok=True)
    for old in out.glob("spec/conv/*/command.log"):
        old.unlink()
    print(f"conv at typical in fast mode, up to {args.transients} transients at a time; signoff's output in {record}",
          flush=True)

    # The bench's figures go to stdout, so unbuffered output keeps them in order with its progress.
    start = time.monotonic()
    with open(record, "w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT,
                                   env=os.environ | {"PYTHONUNBUFFERED": "1"})
        text = follow(process, out, start)

    rows, missing = conversions(text)
    if missing:
        if not text:
            print(record.read_text(errors="replace").rstrip(), file=sys.stderr)
        print(f"demo failed: {missing}; see {record} and the logs under {out}/spec/conv", file=sys.stderr)
        return 1
    print()
    print(table(rows))
    print()
    print(f"{CONVERSIONS} conversions in {(time.monotonic() - start) / 60:.1f} minutes. "
          "make test holds them to the limits.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
