# =============================================================================
# ring_noise_run.py : ring ISF and device noise at one corner
# =============================================================================
import argparse
import json
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lumphase.corner import BenchError, Corner, figure, wave  # noqa: E402
from lumphase.model import params as model_params  # noqa: E402
from lumphase.model import isf, ring_noise  # noqa: E402
from lumphase.model.tables import Tables  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="ring ISF and device noise at one corner")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--header", type=Path, required=True, help="header written by signoff for the corner")
    parser.add_argument("--cells", type=Path, required=True, help="cells.spice written by signoff for the corner")
    parser.add_argument("--params", type=Path, required=True, help="fitted set that gives the operating points")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--write-set", type=Path, help="copy of the set with the measured ring noise")
    parser.add_argument("--keep", action="store_true",
                        help="read the kick runs already in --out in place of running them again")
    options = parser.parse_args()

    started = time.monotonic()
    corner = Corner(options.corner, options.header.resolve(), options.cells.resolve(), options.out, options.vdd)
    tables = Tables(model_params.load(options.params))
    results = {}
    try:
        for label, band, vctrl in ring_noise.operating_points(tables):
            frequency = tables.ring(band, tables.corner_temp, vctrl)[0]
            kept = None
            if options.keep and all((options.out / f"ring_{label}_isf_{copy}.txt").is_file()
                                    for copy in ("free", "kicked")):
                free = wave(corner, f"ring_{label}_isf_free.txt")
                kept = (isf.snap(isf.run_plan(1 / frequency), free, corner.vdd / 2), free,
                        wave(corner, f"ring_{label}_isf_kicked.txt"))
            result = ring_noise.measure(corner, f"ring_{label}", corner.header, band, vctrl, 1 / frequency, kept)
            results[label] = dict(band=band, vctrl=vctrl, **result)
    except BenchError as error:
        print(f"ring noise: {error}", file=sys.stderr)
        return 1
    for name, value in ring_noise.report(results).items():
        figure(name, value)
    figure("ring_noise_wall_s", time.monotonic() - started)
    summary = {label: {key: value for key, value in result.items() if key != "extracted"}
               for label, result in results.items()}
    (options.out / "ring_noise.json").write_text(json.dumps(summary, indent=1, default=float))
    if options.write_set:
        params = model_params.load(options.params)
        params["noise"].update(ring_noise.noise_keys(results, float(params["noise"]["ring_f0_hz"])))
        params["note"] = (f"{params.get('note', '')}; ring noise measured by tools/ring_noise_run.py "
                          f"into {options.out.name}")
        model_params.save(params, options.write_set)
    return 0


if __name__ == "__main__":
    sys.exit(main())
