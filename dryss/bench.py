"""Command benches of Dryss: python3 -m dryss.bench loop|tuning|settle|blocks|sampling|jitter|trim."""

import argparse
import resource
import sys

from . import (blocks, corners, jitter, logic, loop, measure, model, phase_noise, sampling, settle, sources, spice,
               tuning)
from .decks import BenchError, Setup

BENCHES = {
    # signoff's run closes the loop at N = 24 and 12; make loop runs the one N that it is given.
    "loop": lambda setup, options: loop.standalone(setup, options.n) if options.corner else loop.loop_bench(setup),
    "tuning": lambda setup, options: tuning.tuning(setup),
    "settle": lambda setup, options: settle.settle(setup),
    "blocks": lambda setup, options: blocks.blocks(setup),
    "sampling": lambda setup, options: sampling.sampling_bench(setup),
    "jitter": lambda setup, options: jitter.run(setup),
    "trim": lambda setup, options: blocks.trim_law(setup),
}


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m dryss.bench")
    parser.add_argument("bench", choices=list(BENCHES))
    parser.add_argument("--n", type=int, default=24)
    parser.add_argument("--behavioural", default="", help="cells to run as behavioural stand-ins, with commas, or all")
    parser.add_argument("--corner", help="run outside signoff at this corner of the specification")
    options = parser.parse_args(arguments)
    if not 12 <= options.n <= 24:
        print(f"N = {options.n} is outside 12 to 24", file=sys.stderr)
        return 2
    behavioural = set(corners.CELLS) if options.behavioural == "all" else set(filter(None, options.behavioural.split(",")))
    if unknown := behavioural - set(corners.CELLS):
        print(f"unknown cells {', '.join(sorted(unknown))}", file=sys.stderr)
        return 2
    try:
        if options.corner:
            setup = Setup.standalone(options.bench, options.corner, behavioural)
        else:
            setup = Setup.from_environment(behavioural)
        found = BENCHES[options.bench](setup, options)
        # A figure without a source fails the bench before any figure is printed.
        labels = sources.labels(options.bench, found, setup.behavioural)
    except (BenchError, spice.SimulationError, measure.MeasureError, corners.CornerError, logic.LogicRunError,
            jitter.JitterError, model.ModelError, phase_noise.PhaseNoiseError, sources.SourceError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for line in labels:
        print(line)
    if options.corner and options.bench == "loop":
        print("\n".join(loop.verdict(found, options.corner, options.n)))
    seconds = sum(spent for _, spent in setup.log)
    print(f"cpu_seconds = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.1f}")
    # Only the loop decks ask ngspice for its usage, so the other benches have no such figure.
    if seconds:
        print(f"analysis_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
