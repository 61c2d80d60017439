import re

from eftune import pdk
from eftune.errors import InputError
from eftune.netlist import spice_number
from eftune.template import ROOT

BENCHES = ROOT / "benches"

# The smallest part of the combined library's corner section that loads the 1.8 V fets
# without a Formula() error. It loads in about 0.4 s, where .lib sky130.lib.spice takes 10 s.
SWITCHES = ("MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1",
            "mismatch_factor=1")
MODEL_FILES = ("continuous/parameters_fet_{process}.spice",
               "continuous/parameters_res_nom.spice",
               "continuous/models_global.spice",
               "continuous/models_fet.spice",
               "corners/{process}.spice")

# as in signoff's own ngspice runs
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa")


def model_lines(corner):
    combined = pdk.kit_root() / "libs.tech" / "combined"
    lines = [f".param {switch}" for switch in SWITCHES]
    for name in MODEL_FILES:
        path = combined / name.format(process=corner.process)
        if not path.is_file():
            raise InputError(f"{path}: no such model file for corner {corner.name}")
        lines.append(f".include {path}")
    return lines


def bench_path(name):
    return BENCHES / f"{name}.sp"


def bench_text(name):
    path = bench_path(name)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise InputError(f"{path}: no such bench") from None
    title = text.splitlines()[0] if text.strip() else ""
    if not title.strip() or title.lstrip()[0] in ".*+":
        raise InputError(f"{path}:1: a bench begins with a title line")
    return text


# .tran TSTEP TSTOP [TSTART [TMAX]]
TRAN = re.compile(r"^(\s*\.tran\s+)(\S+)(\s+)(\S+)(\s+\S+)?(\s+\S+)?[ \t]*$",
                  re.MULTILINE | re.IGNORECASE)


def _tran(text):
    matches = list(TRAN.finditer(text))
    if len(matches) != 1:
        raise InputError("a bench needs exactly one .tran line")
    return matches[0]


def tran_stop(text):
    """The stop time of a bench's .tran line, in seconds."""
    return spice_number(_tran(text).group(4))


def tran_step(text):
    """The step of a bench's .tran line, in seconds."""
    return spice_number(_tran(text).group(2))


def with_step(text, step_ps):
    """The bench with its .tran step and largest step both set to step_ps."""
    match = _tran(text)
    step = f"{step_ps:g}p"
    line = f"{match.group(1)}{step}{match.group(3)}{match.group(4)}{match.group(5) or ' 0'} {step}"
    return text[:match.start()] + line + text[match.end():]


def deck(text, corner, netlist_file):
    """A bench made whole: models and temperature of the corner, vdd and the cells."""
    title, _, body = text.partition("\n")
    head = [title, f"* models for {corner.name}", *model_lines(corner),
            f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".include {netlist_file}"]
    return "\n".join(head) + "\n" + body


def session_script(title, names):
    """One ngspice session that runs each bench deck NAME.sp in turn and frees its vectors."""
    # "rusage totalcputime" prints the seconds since ngspice began, "rusage elapsed" nothing
    lines = [title, ".control"]
    for name in names:
        lines += [f"echo eftune bench {name}", "rusage totalcputime", f"source {name}.sp",
                  "rusage totalcputime", "run", "rusage totalcputime",
                  "destroy all", "remcirc", f"echo eftune end {name}"]
    lines += ["rusage space", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"
