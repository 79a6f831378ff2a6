import math
import shutil

import numpy as np
import pytest

from dryss import corners, jitter, measure, spice
from dryss.decks import Setup

VDD = 1.8

# A plain three-stage ring of kit inverters with 20 fF on each node, about 1.66 GHz at tt.
PLAIN_RING = """
.subckt plain_inverter in out vdd
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
vdd vdd 0 1.8
x1 r3 r1 vdd plain_inverter
x2 r1 r2 vdd plain_inverter
x3 r2 r3 vdd plain_inverter
c1 r1 0 20f
c2 r2 0 20f
c3 r3 0 20f
.ic v(r1)=1.8 v(r2)=0 v(r3)=1.8
"""

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


# FORMULAS

def test_white_noise_gives_random_walk():
    gamma = np.full(24, 3e13)
    found = jitter.ring_phase_noise(gamma, np.full(24, 1e-23), np.zeros((24, 3)), np.array([1e4, 1e5, 1e6]))
    expected = 9e26 * 1e-23 / (2 * math.pi * np.array([1e4, 1e5, 1e6])) ** 2
    assert np.allclose(found, expected)


def test_flicker_needs_a_mean_of_the_isf():
    grid = np.arange(24) / 24
    gamma = 3e13 * np.sin(2 * math.pi * grid)
    flicker = np.full((24, 1), 1e-20)
    found = jitter.ring_phase_noise(gamma, np.zeros(24), flicker, np.array([1e5]))
    assert found[0] == pytest.approx(0.0, abs=1e-30)
    found = jitter.ring_phase_noise(gamma + 1e13, np.zeros(24), flicker, np.array([1e5]))
    assert found[0] == pytest.approx(1e26 * 1e-20 / (2 * math.pi * 1e5) ** 2, rel=1e-9)


def test_crossing_noise_white_and_flicker():
    sensitivity = np.full(24, 1e3)
    white = jitter.crossing_time_noise(sensitivity, np.full(24, 2e-23), np.zeros((24, 1)), 1e-9, 50e6, np.array([1e5]))
    assert white[0] == pytest.approx(2 * 1e-9 * 1e6 * 1e-23 / 50e6)
    flicker = jitter.crossing_time_noise(sensitivity, np.zeros(24), np.full((24, 1), 4e-20), 1e-9, 50e6, np.array([1e5]))
    assert flicker[0] == pytest.approx((1e-9 * 1e3 * 2e-10) ** 2)


def test_combine_in_picoseconds():
    frequencies = np.linspace(1e4, 25e6, 1001)
    # A flat 1e-12 rad^2/Hz over 25 MHz is 2.5e-5 rad^2, 5 mrad, 0.663 ps at 1.2 GHz.
    rms_ps, shares = jitter.combine({"ring": np.full_like(frequencies, 1e-12)}, frequencies, 1.2e9)
    assert rms_ps == pytest.approx(math.sqrt(1e-12 * (25e6 - 1e4)) / (2 * math.pi * 1.2e9) * 1e12)
    assert shares == {"ring": 1.0}


# KNOWN ANSWERS ON THE KIT

def simulate(folder, name, lines, stop, step, vectors=("v(r1)",)):
    body = [corners.header("tt"), PLAIN_RING, *lines, ".option klu", f".tran {step:.4e} {stop:.4e} 0 {step:.4e} uic",
            ".control", "run", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {' '.join(vectors)}", ".endc"]
    spice.run(folder, name, "\n".join(body))
    return measure.read_wrdata(folder / f"{name}.txt", ["time", *vectors])


@needs_ngspice
def test_probe_reads_a_resistor(tmp_path):
    """The noiseless 1 Ohm probe of the forced-node decks reads 4kT/R of a 10 kOhm resistor at 27 C."""
    body = ["vin a 0 dc 0", "r1 a b 10k", "rprobe b c 1 noisy=0", "vheld c 0 dc 0 ac 1", ".control",
            "noise v(b, c) vheld dec 2 1e3 1e6", "setplot noise1", "set wr_singlescale", "set wr_vecnames",
            "wrdata probe.txt onoise_spectrum", ".endc"]
    spice.run(tmp_path, "probe", "\n".join(body))
    table = measure.read_wrdata(tmp_path / "probe.txt", ["frequency", "onoise_spectrum"])
    assert np.allclose(table["onoise_spectrum"] ** 2, 4 * jitter.BOLTZMANN * 300.15 / 1e4, rtol=0.01)


@needs_ngspice
def test_weighted_sum_keeps_the_correlation(tmp_path):
    """The bias group's .noise of a sum a V(PB) + b V(NB) on a chain of resistors, 10k from PB to ground, 20k from PB
    to NB and 30k from NB to ground, whose middle resistor's noise reaches both nodes with opposite signs. With a and b
    of opposite sign, as the ring's sensitivities are, adding the two nodes' noise powers instead would read 1.8 times
    high."""
    resistors = {"pb": ("pb", "0", 10e3), "middle": ("pb", "nb", 20e3), "nb": ("nb", "0", 30e3)}
    body = [f"r{name} {first} {second} {value:g}" for name, (first, second, value) in resistors.items()]
    body += ["vin in 0 dc 0 ac 1", "rin in pb 1e12 noisy=0"]
    setup = Setup(tmp_path, tmp_path / "none.spice", tmp_path / "none.spice", VDD, "tt")
    weights = {"pb": -3e9, "nb": 2e9}
    frequencies, found = jitter.summed_noise(setup, "sum", body, weights, "vin")

    # Node voltages per unit current into PB and NB, and each resistor's current noise between its nodes.
    conductance = np.array([[1 / 10e3 + 1 / 20e3, -1 / 20e3], [-1 / 20e3, 1 / 20e3 + 1 / 30e3]])
    impedance = np.linalg.inv(conductance)
    into = {"pb": np.array([1, 0]), "middle": np.array([1, -1]), "nb": np.array([0, 1])}
    weight = np.array([weights["pb"], weights["nb"]])
    thermal = lambda value: 4 * jitter.BOLTZMANN * 300.15 / value
    expected = sum(thermal(value) * (weight @ impedance @ into[name]) ** 2 for name, (_, _, value) in resistors.items())
    uncorrelated = sum(thermal(value) * ((weight * (impedance @ into[name])) ** 2).sum() for name, (_, _, value) in resistors.items())
    assert np.allclose(found, expected, rtol=0.01)
    assert uncorrelated / expected > 1.5


@needs_ngspice
def test_plain_ring_against_seeded_noise(tmp_path):
    """The ISF from kicks and the white-noise formula predict how fast a seeded noise current walks the ring's edges.

    The noise is a piecewise-linear current of independent Gaussian samples every 10 ps, one-sided 2 sigma^2 dt at low
    frequency. A factor of 2 in the noise would put the ratio near 0.5 or 2, and one of 2 pi in the phase near 0.025
    or 39."""
    free = simulate(tmp_path, "free", [], 20e-9, 2e-12)
    edges = measure.crossings(free["time"], free["v(r1)"], VDD / 2, "rise")
    ring_hz = measure.frequency(edges[3:])
    period = 1 / ring_hz
    step = period / jitter.STEPS_PER_CYCLE

    # Sensitivity
    plan = jitter.kick_times(5e-9, period, ["r1"], kicks=20)
    stop = plan[-1][1] + 4 * period
    runs = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        table = simulate(tmp_path, name, [jitter.kick_source("ikick", "r1", [time for _, time in plan], sign * jitter.KICK_CHARGE)],
                         stop, step)
        runs[name] = measure.crossings(table["time"], table["v(r1)"], VDD / 2, "rise")
    phases, gammas = jitter.ring_isf(runs["plus"], runs["minus"], [time for _, time in plan], period)
    grid = np.arange(40) / 40
    gamma = jitter.on_grid(phases, gammas, grid)

    # Prediction
    sigma, spacing, cycles = 3.2e-6, 10e-12, 300
    one_sided = 2 * sigma ** 2 * spacing
    rate = jitter.ring_phase_noise(gamma, np.full(40, one_sided), np.zeros((40, 1)), np.array([1e6]))[0] * (2 * math.pi * 1e6) ** 2

    # Seeded noise
    stop = 5e-9 + cycles * period
    values = np.random.default_rng(1).normal(0.0, sigma, int(stop / spacing) + 2)
    points = " ".join(f"{index * spacing:.6e} {value:.6e}" for index, value in enumerate(values))
    quiet = simulate(tmp_path, "quiet", [f"inoise 0 r1 pwl(0 0 {stop:.6e} 0)"], stop, step)
    noisy = simulate(tmp_path, "noisy", [f"inoise 0 r1 pwl({points})"], stop, step)
    reference = measure.crossings(quiet["time"], quiet["v(r1)"], VDD / 2, "rise")
    moved = measure.crossings(noisy["time"], noisy["v(r1)"], VDD / 2, "rise")
    count = min(len(reference), len(moved))
    walk = (moved[:count] - reference[:count])[5:]
    for lag in (1, 5):
        measured = np.var(np.diff(walk[::lag]))
        predicted = rate / 2 * lag * period / (2 * math.pi * ring_hz) ** 2
        assert 0.7 < measured / predicted < 1.4, f"lag {lag}: measured {measured:.3e} s^2 against {predicted:.3e}"
