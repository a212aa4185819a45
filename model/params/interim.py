#!/usr/bin/env python3
"""Writes model/params/{tt,ss,ff}.json as interim files of format 3 from the format 2 files.

An interim generator, until the receive equaliser's peaking codes are characterised: format 3's
ctle section holds one entry a peaking code 0..3, format 2's held the one equaliser (today's
response, the reset code 1). Each file's format 2 text is read from git commit SOURCE_COMMIT
(the last with format 2 files); its ctle entry becomes code 1's, and codes 0, 2 and 3 get copies
of it. The file's first entry ("note") says so; every other entry is format 2's as it was.

Run: python3 model/params/interim.py (from the project's root or anywhere in it).
"""

import json
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCE_COMMIT = "2b53103"
CORNERS = ("tt", "ss", "ff")
FORMAT_2 = "ebb-quad model parameters 2"
FORMAT_3 = "ebb-quad model parameters 3"
CODES = 4
RESET = 1
KEY_ORDER = ("note", "format", "generator", "run", "corner", "vdd_v", "temp_c", "wire_wck_scale", "ui_s",
             "tx", "step", "xtalk", "ctle", "pi", "ladder", "slicer", "vsel")


def convert(data, corner):
    """The format 3 dict of a format 2 dict: code 1's ctle entry its own, codes 0, 2, 3 copies."""
    if data.get("format") != FORMAT_2:
        raise ValueError(f"{corner}: format {data.get('format')!r}, not {FORMAT_2!r}")
    entry = data["ctle"]
    out = dict(data)
    out["note"] = (f"AN INTERIM FILE: the ctle entries of peaking codes 0, 2 and 3 are copies of code "
                   f"{RESET}'s (the one equaliser that format 2 characterised, today's response at the "
                   f"reset code); written by model/params/interim.py from the format 2 file of git "
                   f"commit {SOURCE_COMMIT}, until the equaliser is characterised at each code.")
    out["format"] = FORMAT_3
    out["ctle"] = {"codes": [dict({"code": k}, **entry) for k in range(CODES)]}
    return out


def text(data):
    """One key a line, in KEY_ORDER (as model/characterise.py's params_text writes them)."""
    lines = [f"{json.dumps(k)}: {json.dumps(data[k], separators=(',', ':'))}" for k in KEY_ORDER]
    return "{\n" + ",\n".join(lines) + "\n}\n"


def main():
    for corner in CORNERS:
        source = subprocess.run(["git", "show", f"{SOURCE_COMMIT}:model/params/{corner}.json"], cwd=ROOT,
                                capture_output=True, text=True)
        if source.returncode != 0:
            print(f"interim: git show {SOURCE_COMMIT}:model/params/{corner}.json: {source.stderr.strip()}",
                  file=sys.stderr)
            return 1
        out = convert(json.loads(source.stdout), corner)
        (HERE / f"{corner}.json").write_text(text(out))
        print(f"wrote model/params/{corner}.json (interim: codes 0, 2, 3 copies of code {RESET})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
