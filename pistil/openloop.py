import argparse
import sys
from pathlib import Path

from pistil import benches, cmfb_loop


def figures(path):
    """Unity-gain frequency, phase margin and gains of the open-loop differential gain in a raw file."""
    frequency, gain = cmfb_loop.read_data(path, "gain")
    points = cmfb_loop.sweep_points(benches.OPEN_LOOP)
    if len(frequency) != points:
        raise cmfb_loop.LoopError(f"{path}: {len(frequency)} points, expected {points}")
    result = cmfb_loop.margins(frequency, gain, top=benches.LOAD_FREQUENCY)
    return {"gbw_mhz": result.ugf_hz / 1e6, "pm_deg": result.pm_deg, "dc_gain_db": result.dc_gain_db,
            "gain_13mhz_db": result.gain_top_db}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m pistil.openloop",
                                     description="Print the open-loop bench's figures from its raw file in $SIGNOFF_DIR.")
    parser.parse_args(argv)
    try:
        folder = Path(benches.environment_value("SIGNOFF_DIR"))
        values = figures(folder / benches.OPEN_LOOP_DATA)
    except (benches.BenchError, cmfb_loop.LoopError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
