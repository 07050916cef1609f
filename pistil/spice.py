import shutil
import subprocess
from pathlib import Path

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
