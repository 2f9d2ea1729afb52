"""Lane timing, the clock source, and the progress and CPU lines that the block simulations share with the benches."""

import resource
import sys

UI = 400e-12
PERIOD = 2 * UI

# lane run start-up
CLOCK_START = 0.2e-9

# clock source: 50 ohm per side, open-circuit 0.6 V to 1.2 V, 10-90 % edge 60 ps
CLOCK_LOW, CLOCK_HIGH = 0.6, 1.2
CLOCK_RAMP = 60e-12 / 0.8
CLOCK_DUTY = 0.45


def clock_pwl(stop, duty=CLOCK_DUTY):
    """Piecewise-linear P and N sides, both starting at the mid-level."""
    middle = (CLOCK_LOW + CLOCK_HIGH) / 2
    half = CLOCK_RAMP / 2
    points_p = [(0.0, middle), (CLOCK_START, middle), (CLOCK_START + half, CLOCK_HIGH)]
    edge = CLOCK_START
    high = True
    while edge < stop:
        edge += (duty if high else 1 - duty) * PERIOD
        level = CLOCK_LOW if high else CLOCK_HIGH
        points_p += [(edge - half, CLOCK_HIGH if high else CLOCK_LOW), (edge + half, level)]
        high = not high
    points_n = [(time, 2 * middle - value) for time, value in points_p]
    text = lambda points: " ".join(f"{time:.7e} {value:.4f}" for time, value in points)
    return text(points_p), text(points_n)


def progress(message):
    """A line on stderr for whoever watches the run.

    signoff reads every 'name = number' line of a command bench as a figure, so a progress
    line must never hold ' = '.
    """
    if " = " in message or "=" in message.split(" ", 1)[0]:
        raise ValueError(f"progress line looks like a figure: {message}")
    print(message, file=sys.stderr, flush=True)


def child_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime
