#!/usr/bin/env python3
"""LEF read by OpenROAD"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

SITE_FILE = "opril_site.lef"
TECH_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
MARK = "lef_read:"
INFO = re.compile(r"^\[INFO [A-Z]+-\d+\] ")
HEADER = re.compile(r"^(SITE|MACRO)\s+([^\s;]+)")


class ReadError(Exception):
    pass


def tcl_word(text):
    if re.search(r"[{}\\\s]", text):
        raise ReadError(f"cannot quote '{text}' for Tcl")
    return "{" + text + "}"


def declared(path, keyword):
    names = []
    for line in path.read_text(encoding="ascii", errors="replace").splitlines():
        match = HEADER.match(line)
        if match and match.group(1) == keyword:
            names.append(match.group(2))
    return names


def script(tech, site, cells, sites, masters):
    lines = ["set db [ord::get_db]"]

    # read every file, tech first
    for path in [tech, site, *cells]:
        lines += [
            f"puts \"{MARK} reading {path}\"",
            f"if {{[catch {{read_lef {tcl_word(str(path))}}} message]}} {{ puts \"{MARK} refused {path}: $message\" }}",
        ]

    # look up what was read
    for name in sites:
        lines += [
            "set found NULL",
            f"foreach lib [$db getLibs] {{ set site [$lib findSite {tcl_word(name)}]; if {{$site ne \"NULL\"}} {{ set found $site }} }}",
            f"if {{$found eq \"NULL\"}} {{ puts \"{MARK} site {name} missing\" }} "
            f"else {{ puts \"{MARK} site {name} found [$found getWidth] [$found getHeight]\" }}",
        ]
    for name in masters:
        lines += [
            f"set master [$db findMaster {tcl_word(name)}]",
            f"if {{$master eq \"NULL\"}} {{ puts \"{MARK} master {name} missing\" }} "
            f"elseif {{[$master getSite] eq \"NULL\"}} {{ puts \"{MARK} master {name} found NULL\" }} "
            f"else {{ puts \"{MARK} master {name} found [[$master getSite] getName]\" }}",
        ]
    lines.append(f"puts \"{MARK} done\"")
    return "\n".join(lines) + "\n"


def run_openroad(openroad, text):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "read.tcl"
        path.write_text(text)
        try:
            completed = subprocess.run([openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)],
                                       stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                       text=True, errors="replace")
        except OSError as exc:
            raise ReadError(f"cannot run {openroad}: {exc}")
    return completed.returncode, completed.stdout.splitlines()


def read_folder(folder, tech, openroad):
    """Return the problems found when OpenROAD reads the site and cell LEFs of one folder."""
    if not folder.is_dir():
        return [f"{folder}: no such folder"]
    site = folder / SITE_FILE
    if not site.is_file():
        return [f"{site}: site LEF not found"]
    cells = sorted(path for path in folder.glob("*.lef") if path.name != SITE_FILE)
    if not cells:
        return [f"{folder}: no cell LEF files found"]

    # collect the names each file declares
    problems = []
    sites = declared(site, "SITE")
    if not sites:
        problems.append(f"{site}: declares no SITE")
    masters = {}
    for path in cells:
        names = declared(path, "MACRO")
        if not names:
            problems.append(f"{path}: declares no MACRO")
        for name in names:
            masters[name] = path
    print(f"{folder}: reading {site.name} (sites {', '.join(sites) or 'none'}) and {len(cells)} cell LEFs", flush=True)

    code, lines = run_openroad(openroad, script(tech, site, cells, sites, masters))

    # sort each line of the output
    current = "OpenROAD"
    found_sites, found_masters, done = {}, {}, False
    for line in lines:
        if line.startswith(f"{MARK} reading "):
            current = line[len(f"{MARK} reading "):]
        elif line.startswith(f"{MARK} refused "):
            problems.append(line[len(MARK) + 1:])
        elif line.startswith(f"{MARK} site "):
            words = line.split()
            found_sites[words[2]] = words[3:]
        elif line.startswith(f"{MARK} master "):
            words = line.split()
            found_masters[words[2]] = words[3:]
        elif line == f"{MARK} done":
            done = True
        elif INFO.match(line):
            print(f"  {line}", flush=True)
        elif line.strip():
            problems.append(f"{current}: {line.strip()}")

    # check the run and what it read
    if code != 0:
        problems.append(f"{openroad} exited with code {code}")
    if not done:
        problems.append(f"{openroad} stopped before the end of the script")
    for name in sites:
        state = found_sites.get(name)
        if state is None or state[:1] != ["found"]:
            problems.append(f"{site}: site {name} is not in the database after reading")
        elif len(state) != 3 or not all(value.isdigit() and int(value) > 0 for value in state[1:]):
            problems.append(f"{site}: site {name} has size {' '.join(state[1:])}")
        else:
            print(f"  site {name}: {state[1]} by {state[2]} database units", flush=True)
    for name, path in masters.items():
        state = found_masters.get(name)
        if state is None or state[:1] != ["found"]:
            problems.append(f"{path}: macro {name} is not in the database after reading")
        elif state[1:] == ["NULL"] or state[1] not in sites:
            problems.append(f"{path}: macro {name} is on site {' '.join(state[1:])}, not on {', '.join(sites) or 'a read site'}")
        else:
            print(f"  macro {name}: on site {state[1]}", flush=True)
    return problems


def main():
    parser = argparse.ArgumentParser(description="Read each folder's site and cell LEFs with OpenROAD and fail on any message.")
    parser.add_argument("folders", nargs="+", type=Path, help=f"folder with {SITE_FILE} and cell LEFs")
    parser.add_argument("--tech", type=Path, help="technology LEF (default: the kit's, under $PDK_ROOT)")
    parser.add_argument("--openroad", default="openroad", help="OpenROAD command")
    args = parser.parse_args()

    # find the tools
    problems = []
    tech = args.tech
    if tech is None:
        if not os.environ.get("PDK_ROOT"):
            problems.append("PDK_ROOT is not set, so the technology LEF cannot be found")
        else:
            tech = Path(os.environ["PDK_ROOT"]) / TECH_LEF
    if tech is not None and not tech.is_file():
        problems.append(f"technology LEF {tech} not found")
    openroad = shutil.which(args.openroad)
    if openroad is None:
        problems.append(f"{args.openroad} not found on PATH")

    # read each folder
    if not problems:
        for folder in args.folders:
            try:
                problems += read_folder(folder, tech, openroad)
            except (OSError, ReadError) as exc:
                problems.append(f"{folder}: {exc}")

    for problem in problems:
        print(f"FAIL {problem}", flush=True)
    if problems:
        print(f"lef_read: {len(problems)} problems", flush=True)
        return 1
    print(f"lef_read: PASS, {len(args.folders)} folders read without a message", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
