#!/usr/bin/env python3
# Start-up testbench: each supply order on a pixel of its own

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches")]
import bench  # noqa: E402
import measure  # noqa: E402

DECKS = ROOT / "benches" / "startup"
PIXELS = ("wrong", "right", "late")


def main():
    bench.NAME = "startup"
    folder = Path(bench.environment("SIGNOFF_DIR"))
    bench.say(f"startup at {bench.environment('SIGNOFF_CORNER')}, {bench.environment('SIGNOFF_TEMP')} C, in {folder}")

    # run each pixel alone, so that no run steps through another pixel's edges
    runs = {}
    for pixel in PIXELS:
        bench.simulate(folder, pixel, decks=DECKS)
        runs[pixel] = measure.read_waves(folder / f"{pixel}_waves.txt")

    for name, value in measure.startup_runs(runs).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (bench.RunError, measure.WaveError, OSError) as error:
        bench.say(f"failed: {error}")
        sys.exit(1)
