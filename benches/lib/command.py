# ==============================================================================
# command.py   Decks of the command benches, written and run
# ==============================================================================
"""Writes a project deck into the run folder with the corner's header and
cells, runs it in ngspice and returns the figures that it printed."""

import os
import re
import subprocess
import sys

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (-?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def environment():
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"{sys.argv[0]}: {missing} is not set; run it as a signoff command bench")


def write_deck(template, name, values=None):
    """Copies benches/TEMPLATE into the run folder as NAME.sp, with the
    header and cells included after its title line, $ROOT made a link to
    the project in the run folder and each key of VALUES replaced by its
    value outside the comments."""
    folder, header, netlist = environment()
    with open(template) as handle:
        title, body = handle.read().split("\n", 1)

    # ngspice lower-cases the d_cosim sim_args path, so the deck names the
    # project through a lower-case link beside it
    link = os.path.join(folder, "project")
    if not os.path.islink(link):
        os.symlink(os.getcwd(), link)
    body = body.replace("$ROOT", "project")
    lines = body.split("\n")
    for key, value in (values or {}).items():
        used = [k for k, line in enumerate(lines) if key in line and not line.startswith("*")]
        if not used:
            sys.exit(f"{sys.argv[0]}: {template} has no {key} outside its comments")
        for k in used:
            lines[k] = lines[k].replace(key, value)
    body = "\n".join(lines)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    return path


def run_deck(path, needed):
    """Runs one deck and returns its figures, a dict. Ends the bench when
    ngspice fails, when the deck reports an error or when a needed figure is
    missing."""
    folder = os.path.dirname(path)
    log = os.path.splitext(path)[0] + ".log"
    # the project's decks include their parts through $ROOT
    env = dict(os.environ, ROOT=os.getcwd())
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, env=env,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    with open(log, errors="replace") as handle:
        lines = handle.read().splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    errors = [line for line in lines if line.lstrip().lower().startswith("error")]
    missing = [name for name in needed if name not in figures]
    if status != 0 or errors or missing:
        for line in errors[-5:]:
            print(line)
        sys.exit(f"{os.path.basename(path)}: ngspice status {status}, "
                 f"{len(errors)} errors, missing {missing}; see {log}")
    return figures, lines
