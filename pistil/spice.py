import re
import shutil
import subprocess
from pathlib import Path

import numpy
from spicelib import RawRead

# Kit init, one solver thread and a fixed seed
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset rndseed=1\n"


class SpiceError(RuntimeError):
    pass


def batch(folder, name, text, timeout):
    """Write a deck and a .spiceinit into folder, run ngspice on it in batch mode and return what it printed.

    The output is also kept in folder/ngspice.log.
    """
    program = shutil.which("ngspice")
    if program is None:
        raise SpiceError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(text)
    log = folder / "ngspice.log"
    try:
        result = subprocess.run([program, "-b", name], cwd=folder, capture_output=True, text=True,
                                errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}: ngspice ran past {timeout} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise SpiceError(f"{folder / name}: ngspice exited {result.returncode}, see {log}")
    return output


def alarm(output, words=("error", "fatal")):
    """The first of ngspice's alarm words that its output holds as a whole word, or None.

    A word joined to others by underscores, as in a net named bias_error, is no alarm.
    """
    for word in words:
        if re.search(rf"\b{word}\b", output, re.IGNORECASE):
            return word
    return None


def read_raw(path, plot, traces):
    """The named traces of the one plot of an ngspice raw file, keyed by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file at {path}")

    # spicelib raises many kinds of error on a bad file, and reads a trace's
    # data only when asked, so a short file fails at the last step.
    def unreadable(error):
        return SpiceError(f"{path}: not readable as an ngspice raw file ({type(error).__name__}: {error})")

    try:
        raw = RawRead(path, verbose=False)
        plots = raw.get_plot_names()
        names = {name.lower(): name for name in raw.get_trace_names()}
    except Exception as error:
        raise unreadable(error) from None
    if plots != [plot]:
        raise SpiceError(f"{path}: expected one plot {plot!r}, found {plots}")
    missing = [trace for trace in traces if trace.lower() not in names]
    if missing:
        raise SpiceError(f"{path}: no trace {', '.join(missing)}")
    try:
        waves = {trace.lower(): numpy.asarray(raw.get_trace(names[trace.lower()]).get_wave()) for trace in traces}
    except Exception as error:
        raise unreadable(error) from None
    if any(len(wave) == 0 for wave in waves.values()):
        raise SpiceError(f"{path} holds no data")
    return waves
