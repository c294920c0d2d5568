# ----------------------------------------------------------------
# helpers.py: shared pieces of the bench tests
# ----------------------------------------------------------------

import os


def bench_env(tmp_path):
    """signoff's environment for a command bench whose every ngspice run fails."""
    header = tmp_path / "header.spice"
    header.write_text("* header of a failing run\n.param vdd=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no blocks: every run stops on the unknown subcircuits\n")
    return dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.2", SIGNOFF_CORNER="tt")


def figures(text):
    """A bench's printed `name = value` lines."""
    out = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            out[name.strip()] = value.strip()
    return out
