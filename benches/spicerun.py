# -----------------------------------------------------------------------------
# spicerun.py    Running ngspice from the benches' scripts
# -----------------------------------------------------------------------------
"""ngspice in a run folder, the way signoff runs a deck: the kit's compiled device models
loaded from a .spiceinit there, one thread, the project's root on the source path."""
import os
import re
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimError(Exception):
    """ngspice failed, or printed an error, on a deck of a script."""


def spiceinit(run):
    osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(run, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\n")
        f.write(f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
            f.write(f"osdi {os.path.join(osdi, name)}\n")


def ngspice(run, deck_name, text):
    """Runs the deck text in the run folder; returns what ngspice printed."""
    spiceinit(run)
    path = os.path.join(run, deck_name)
    with open(path, "w") as f:
        f.write(text)
    r = subprocess.run(["ngspice", "-b", deck_name], cwd=run, capture_output=True, text=True)
    out = r.stdout + r.stderr
    with open(path + ".log", "w") as f:
        f.write(out)
    bad = re.search(r"^(Error|ERROR|.*fatal error|.*[Tt]imestep too small|.*failed!)", out, re.M)
    if r.returncode != 0 or bad:
        raise SimError(f"ngspice failed on {deck_name} (see {path}.log)")
    return out


def figures(out):
    """Every 'name = number' line that ngspice printed."""
    return {k: float(v) for k, v in FIGURE.findall(out)}
