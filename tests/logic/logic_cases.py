import copy

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from dryss import trim
from dryss.plant import Plant
from harness import (ADDRESS, STATES, Bench, DccWatch, Status, corner_parameters, hold, lock, reset_inputs,
                     scaled_bands)

CORNERS = ("tt", "ss", "ff")
BIAS_CYCLES = 64
ACQUIRE_TIMEOUT = 400
SEARCH_STEP = 8 + 1 + 64 + 1  # settle, the decoded count's register, count, decision
TRIM_STEP = 16 + 1 + 256 + 1
CALIBRATION = ("BIAS", "SEARCH", "TRIM_A", "TRIM_B", "TRIM_RULE", "RETRY", "MID")
RUNNING = ("ACQUIRE", "HANDOVER", "LOCKED")


def case(name):
    """Registers a coroutine as a cocotb test under the given name."""
    def register(function):
        function.__name__ = function.__qualname__ = name
        test = cocotb.test(function)
        globals()[name] = test
        return test
    return register


# COLD START

def cold_start_case(corner, n_value):
    @case(f"cold_start_{corner}_n{n_value}")
    async def cold_start(dut):
        bench = Bench(dut, corner_parameters(corner))
        lock_time = await lock(bench, n_value)
        await hold(bench)
        status = bench.status
        assert not status.trim_fail and not status.timed_out, f"status {status}"
        print(f"cold start {corner} N = {n_value}: lock time {lock_time:.2f} us, band {bench.outputs.band}, "
              f"M {bench.outputs.m}, TRIM {bench.outputs.trim}")


for corner_name in CORNERS:
    for n in (12, 24):
        cold_start_case(corner_name, n)


# CALIBRATION FAILURES

@case("no_band")
async def no_band(dut):
    # Every band three times too fast: N = 12 asks for 600 MHz and the slowest band sits above 1.1 GHz.
    bench = Bench(dut, scaled_bands(corner_parameters("tt"), 3.0))
    await bench.start()
    await bench.write("DIVN", 12)
    stopped = await bench.run(800, until=lambda b: b.status.no_band)
    assert stopped, f"no NO_BAND, status {bench.status}"
    await bench.run(200)
    assert bench.status.state == "NO_BAND" and not bench.status.locked, f"did not stop: {bench.status}"
    assert not bench.outputs.en_helper and not bench.outputs.en_sscp


@case("trim_fail")
async def trim_fail(dut):
    # Bands flattened to 1% across the presets, so the trim's count difference is far below the codes' reach.
    parameters = copy.deepcopy(corner_parameters("tt"))
    for band in parameters.bands:
        band.f_a_hz = band.f_mid_hz * 0.995
        band.f_b_hz = band.f_mid_hz * 1.005
    bench = Bench(dut, parameters)
    await bench.start()
    # The search, a failed trim, the retry and its failed trim take about 1470 cycles after the bias state.
    reached = await bench.run(BIAS_CYCLES + 1500, until=lambda b: b.status.state in ("MID", "ACQUIRE"))
    assert reached, f"trim did not finish, status {bench.status}"
    assert bench.status.trim_fail, f"no TRIM_FAIL, status {bench.status}"
    trim_code = await bench.read("TRIM")
    m_value = await bench.read("PULSE")
    assert (m_value, trim_code) == (trim.DEFAULT_M, trim.DEFAULT_TRIM), \
        f"codes M {m_value} TRIM {trim_code}, defaults {trim.DEFAULT_M} {trim.DEFAULT_TRIM}"


# REGISTERS

@case("bad_n")
async def bad_n(dut):
    bench = Bench(dut, corner_parameters("tt"))
    await lock(bench, 24)
    for refused in (11, 25, 0, 31):
        await bench.write("DIVN", refused)
        await bench.tick()
        assert bench.status.bad_n, f"N = {refused} not refused, status {bench.status}"
        assert bench.outputs.n == 24, f"N output {bench.outputs.n} after refusing {refused}"
        assert bench.status.locked, f"a refused N restarted the sequence, status {bench.status}"
    assert await bench.read("DIVN") == 24
    await bench.write("DIVN", 12)
    await bench.tick()
    assert not bench.status.bad_n and bench.outputs.n == 12, f"N = 12 refused, status {bench.status}"


@case("write_n_restarts")
async def write_n_restarts(dut):
    bench = Bench(dut, corner_parameters("tt"))
    await lock(bench, 24)
    await bench.write("DIVN", 18)
    assert bench.status.state in ("BIAS", "SEARCH"), f"no restart, status {bench.status}"
    assert bench.outputs.rst, "divider not reset on the restart"
    relocked = await bench.run(3000, until=lambda b: b.status.locked)
    assert relocked and bench.outputs.n == 18, f"no lock at N = 18, status {bench.status}"
    await hold(bench, 128)
    await bench.write("PULSE", 3)
    assert bench.status.state in ("BIAS", "SEARCH"), f"a write of M did not restart, status {bench.status}"


# BAND BOUNDARY

@case("band_boundary_retry")
async def band_boundary_retry(dut):
    # Band 3 sags above its mid point and tops out near 1.14 GHz, while its mid count lies closer to 1.2 GHz
    # than band 2's, so the search picks it and only the retry after its trim can reach the target.
    parameters = copy.deepcopy(corner_parameters("tt"))
    shapes = {2: (1.16e9, 1.32e9, 1.45e9), 3: (1.06e9, 1.12e9, 1.14e9)}
    for code, (f_a, f_mid, f_b) in shapes.items():
        band = parameters.bands[code]
        band.f_a_hz, band.f_mid_hz, band.f_b_hz = f_a, f_mid, f_b
    bench = Bench(dut, parameters)
    await bench.start()
    searched = await bench.run(800, until=lambda b: b.status.state == "TRIM_A")
    await bench.tick()
    assert searched and bench.outputs.band == 3, f"search chose band {bench.outputs.band}, expected 3"
    await lock_after_start(bench)
    assert bench.status.retried and bench.outputs.band == 2, \
        f"band {bench.outputs.band}, status {bench.status}; expected a retry to band 2"
    assert not bench.status.timed_out
    await hold(bench)


@case("band_boundary_no_retry")
async def band_boundary_no_retry(dut):
    # The target lies just above band 3's preset b but inside its window, so no retry is due.
    parameters = copy.deepcopy(corner_parameters("tt"))
    band = parameters.bands[3]
    band.f_a_hz, band.f_mid_hz, band.f_b_hz = 1.02e9, 1.11e9, 1.19e9
    parameters.bands[2].f_mid_hz = 1.32e9
    bench = Bench(dut, parameters)
    await bench.start()
    await lock_after_start(bench)
    assert not bench.status.retried and bench.outputs.band == 3, \
        f"band {bench.outputs.band}, status {bench.status}; expected band 3 without a retry"
    await hold(bench)


@case("band_retry_end_code")
async def band_retry_end_code(dut):
    # The ss bank is slowed until band 0 tops out 6% under 1.2 GHz at the window's top, so the retry would step past
    # code 0 and must not. Band 0 is first narrowed to 4% either side of its mid, because a band as wide as the vco's
    # then has its mid more than 14% under the target and the search ends in NO_BAND before any retry.
    parameters = copy.deepcopy(corner_parameters("ss"))
    fastest = parameters.band(0)
    fastest.f_a_hz = 0.96 * fastest.f_mid_hz
    fastest.f_b_hz = 1.04 * fastest.f_mid_hz
    top = fastest.f_b_hz + (fastest.f_b_hz - fastest.f_mid_hz) * 0.15 / 0.35
    bench = Bench(dut, scaled_bands(parameters, 0.94 * 24 * parameters.reference_hz / top))
    watch = DccWatch()
    bench.on_cycle = watch
    await bench.start()
    released = await bench.run(1500, until=lambda b: b.status.state == "ACQUIRE")
    assert released, f"no acquire, status {bench.status}"
    assert bench.outputs.band == 0 and not bench.status.retried, f"band {bench.outputs.band}, status {bench.status}"
    bands = set()

    def observe(bench_now):
        watch(bench_now)
        if bench_now.status.state not in ("BIAS", "SEARCH"):
            bands.add(bench_now.outputs.band)

    bench.on_cycle = observe
    timed_out = await bench.run(2 * ACQUIRE_TIMEOUT, until=lambda b: b.status.timed_out)
    assert timed_out and not bench.status.locked, f"status {bench.status}"
    assert bands == {0}, f"bands {sorted(bands)} after the search"

    # The search after a time-out is the logic's own recovery, so the dcc keeps running through it.
    bench.on_cycle = watch
    since = bench.cycle
    searched = await bench.run(BIAS_CYCLES + 6 * SEARCH_STEP, until=lambda b: b.status.state == "TRIM_A")
    await bench.tick()
    assert searched, f"no second search, status {bench.status}"
    assert watch.states(True, since) >= {"BIAS", "SEARCH", "TRIM_A"} and not watch.states(False, since), \
        f"EN_DCC high after {sorted(watch.states(True, since))}, low after {sorted(watch.states(False, since))}"
    assert watch.states(False) >= set(CALIBRATION) and watch.states(True) >= {"ACQUIRE"}, \
        f"EN_DCC low after {sorted(watch.states(False))}, high after {sorted(watch.states(True))}"


def far_band_parameters(spread):
    """tt bands slowed so that band 15 sits 25% above 600 MHz at mid, with that band spread about its mid."""
    parameters = copy.deepcopy(corner_parameters("tt"))
    slowest = parameters.band(15)
    slowest.f_a_hz = (1 - spread) * slowest.f_mid_hz
    slowest.f_b_hz = (1 + spread) * slowest.f_mid_hz
    return scaled_bands(parameters, 1.25 * 12 * parameters.reference_hz / slowest.f_mid_hz)


@case("far_band_reaches")
async def far_band_reaches(dut):
    # Band 15's mid count of 80 lies beyond the 14% within which every band reaches, but the band spans 20% either
    # side of its mid at the presets and reaches 600 MHz at 0.15 across the window, so the logic must lock on it.
    bench = Bench(dut, far_band_parameters(0.20))
    await lock(bench, 12)
    assert bench.outputs.band == 15, f"band {bench.outputs.band}"
    assert not bench.status.no_band and not bench.status.timed_out, f"status {bench.status}"
    await hold(bench)


@case("far_band_no_band")
async def far_band_no_band(dut):
    # The same band narrowed to 4% either side of its mid bottoms out 18% above 600 MHz, so the trim's window edges
    # must end the sequence in NO_BAND.
    bench = Bench(dut, far_band_parameters(0.04))
    states = set()
    bench.on_cycle = lambda b: states.add(b.status.state)
    await bench.start()
    await bench.write("DIVN", 12)
    stopped = await bench.run(1500, until=lambda b: b.status.no_band)
    assert stopped, f"no NO_BAND, status {bench.status}"
    assert "TRIM_B" in states and "ACQUIRE" not in states, f"states {sorted(states)}"
    await bench.run(200)
    assert bench.status.state == "NO_BAND" and not bench.status.locked, f"did not stop: {bench.status}"
    assert bench.outputs.band == 15 and not bench.outputs.en_helper and not bench.outputs.en_sscp


# Presets of the loop filter's unit bench at fast, hot and high supply, as fractions of VDD. Preset a sits 0.012 VDD
# above its place in the window there, and the plant holds its presets in their places.
FILTER_PRESETS_HOT = {"a": 0.3584, "mid": 0.5055, "b": 0.6587}


def presets_moved(parameters, levels):
    """The set with each band's points taken where the filter's presets put VCTRL, so that the plant's counts at its
    presets are the ones that the ring gives at the filter's."""
    plant = Plant(parameters)
    moved = copy.deepcopy(parameters)
    for band in moved.bands:
        band.f_a_hz, band.f_mid_hz, band.f_b_hz = (plant.frequency(band.code, levels[name] * parameters.vdd)
                                                   for name in ("a", "mid", "b"))
    return moved


@case("slowest_band_hot_high_supply")
async def slowest_band_hot_high_supply(dut):
    # Band 15 is the only band that reaches 600 MHz there, at about 0.3 VDD. Its mid count lies far off 64 and its
    # curve flattens towards the window's top, so the trim's window edges must still find its bottom under the target.
    bench = Bench(dut, presets_moved(corner_parameters("ff_hot_high_supply"), FILTER_PRESETS_HOT))
    await lock(bench, 12)
    assert bench.outputs.band == 15, f"band {bench.outputs.band}"
    assert not bench.status.no_band and not bench.status.timed_out, f"status {bench.status}"
    await hold(bench)


async def lock_after_start(bench, cycles=3000):
    locked = await bench.run(cycles, until=lambda b: b.status.locked)
    assert locked, f"no lock, status {bench.status}, band {bench.outputs.band}"


# ACQUISITION

def acquisition_case(offset):
    side = "late" if offset > 0 else "early"
    @case(f"acquire_ss_n24_div_{side}_{abs(offset):g}")
    async def acquire(dut):
        bench = Bench(dut, corner_parameters("ss"))
        started = []

        def place(bench_now):
            if not started and bench_now.outputs.en_helper and not bench_now.outputs.preset:
                bench_now.plant.place_divider(bench_now.outputs, offset)
                started.append(bench_now.cycle)

        bench.on_cycle = place
        await lock(bench, 24)
        assert started, "acquire never started"
        assert not bench.status.timed_out, f"acquire timed out, status {bench.status}"
        assert bench.cycle - started[0] < ACQUIRE_TIMEOUT, f"acquire took {bench.cycle - started[0]} periods"
        await hold(bench)


# DIV at the start of acquire, in ring periods from its lock point: just outside the window (0.21 at ss), on the
# adjacent edge, and a third of a divided period away.
for periods in (0.35, -0.35, 1, -1, 8, -8):
    acquisition_case(periods)


# AFTER LOCK

@case("drift_out_of_band")
async def drift_out_of_band(dut):
    bench = Bench(dut, corner_parameters("tt"))
    await lock(bench, 24)
    band_before = bench.outputs.band
    # The ring slows over 4 us until its band's top lies 8% under the target, more than the band can make up.
    top = bench.plant.frequency(band_before, bench.plant.parameters.vdd)
    slowest = 0.92 * 24 * bench.plant.parameters.reference_hz / top
    for step in range(200):
        bench.plant.drift = 1.0 - (1.0 - slowest) * (step + 1) / 200
        await bench.tick()
    relocked = await bench.run(6000, until=lambda b: b.status.timed_out and b.status.locked)
    assert relocked, f"no relock after drift, status {bench.status}"
    assert bench.outputs.band < band_before, f"band {bench.outputs.band}, was {band_before}"
    losses = await bench.read("LOSSES")
    assert losses >= 1, f"LOSSES {losses}"
    await hold(bench)


@case("loss_of_lock_recovery")
async def loss_of_lock_recovery(dut):
    bench = Bench(dut, corner_parameters("tt"))
    watch = DccWatch()
    bench.on_cycle = watch
    await lock(bench, 24)
    await hold(bench, 64)
    assert await bench.read("LOSSES") == 0
    bench.plant.kick(0.25)
    since = bench.cycle
    lost = await bench.run(200, until=lambda b: not b.status.locked)
    assert lost, "a 0.25 V kick on VCTRL was not seen as loss of lock"
    assert bench.outputs.en_helper or bench.status.state in ("ACQUIRE", "HANDOVER")
    relocked = await bench.run(ACQUIRE_TIMEOUT, until=lambda b: b.status.locked)
    assert relocked, f"no relock, status {bench.status}"
    assert not bench.status.timed_out
    losses = await bench.read("LOSSES")
    assert losses == 1, f"LOSSES {losses}, expected 1"
    await hold(bench)
    # The dcc stays on from the first acquire through the loss and the relock.
    assert watch.states(False) == set(CALIBRATION) and watch.states(True) == set(RUNNING), \
        f"EN_DCC low after {sorted(watch.states(False))}, high after {sorted(watch.states(True))}"
    assert watch.states(True, since) == set(RUNNING) and not watch.states(False, since), \
        f"after the loss EN_DCC high after {sorted(watch.states(True, since))}, " \
        f"low after {sorted(watch.states(False, since))}"


# COUNT WINDOWS

@case("count_windows")
async def count_windows(dut):
    # DIV runs at one edge a reference period, 7 ns after REF, with INWIN high, so every count equals the length of
    # its window in reference cycles. COUNT must read 64 after each search step and lock watch and 256 after each
    # trim count, and the steps must last their settling, the decoded count's register, the count and the decision.
    # A count of exactly 64 keeps every trial bit, so the search ends on band 15 after four steps.
    reset_inputs(dut, inwin=1)
    Clock(dut.REF, 20, unit="ns").start()
    await Timer(7, unit="ns")
    Clock(dut.DIV, 20, unit="ns").start()
    for _ in range(4):
        await RisingEdge(dut.REF)
    await Timer(10, unit="ns")
    dut.RST_N.value = 1
    trace = []  # (state, COUNT, BAND) each period
    while len(trace) < 2000:
        await RisingEdge(dut.REF)
        await Timer(1, unit="ps")
        dut.REG_ADDR.value = ADDRESS["STATUS"]
        await Timer(1, unit="ps")
        status = Status(int(dut.REG_RDATA.value))
        dut.REG_ADDR.value = ADDRESS["COUNT"]
        await Timer(1, unit="ps")
        trace.append((status.state, int(dut.REG_RDATA.value), int(dut.BAND.value)))
        if status.state == "LOCKED" and len([row for row in trace if row[0] == "LOCKED"]) == 4 * 64:
            break

    # STATE RUNS
    runs = []
    for state, _, _ in trace:
        if runs and runs[-1][0] == state:
            runs[-1][1] += 1
        else:
            runs.append([state, 1])

    # COUNTS
    begin = 0
    for state, length in runs:
        if state in ("SEARCH", "LOCKED"):
            window = 64
            ends = range(begin + SEARCH_STEP, begin + length + 1, SEARCH_STEP) if state == "SEARCH" \
                else range(begin + 64, begin + length, 64)
        elif state in ("TRIM_A", "TRIM_B"):
            window = 256
            ends = [begin + length]
        else:
            ends = []
        for end in ends:
            assert trace[end][1] == window, f"COUNT {trace[end][1]} after the window that ends in {state}, " \
                                            f"period {end}, expected {window}"
        begin += length

    # STATE LENGTHS
    lengths = {state: length for state, length in runs[:-1]}
    order = [state for state, _ in runs]
    assert order == ["BIAS", "SEARCH", "TRIM_A", "TRIM_B", "TRIM_RULE", "RETRY", "MID", "ACQUIRE", "HANDOVER",
                     "LOCKED"], f"states {runs}"
    assert lengths["SEARCH"] == 4 * SEARCH_STEP, f"SEARCH lasted {lengths['SEARCH']} periods, steps of {SEARCH_STEP}"
    band = trace[lengths["BIAS"] + lengths["SEARCH"] + 1][2]
    assert band == 15, f"search ended on band {band}"
    assert lengths["TRIM_A"] == TRIM_STEP and lengths["TRIM_B"] == TRIM_STEP, f"states {runs}"
    assert trace[-1][0] == "LOCKED", f"lock lost with DIV on target, states {runs}"


# MANUAL MODE

@case("manual_mode")
async def manual_mode(dut):
    bench = Bench(dut, corner_parameters("tt"))
    watch = DccWatch()
    bench.on_cycle = watch
    await bench.start()
    await bench.run(20)
    await bench.write("BAND", 9)
    await bench.write("TRIM", 21)
    watch.started(bench)
    await bench.write("PULSE", 7)
    watch.started(bench)
    since = bench.cycle
    await bench.write("CTRL", 0b011)
    entered = await bench.run(BIAS_CYCLES + 2, until=lambda b: b.status.state == "LOCKED")
    await bench.tick()
    status, outputs = bench.status, bench.outputs
    assert entered, f"manual mode did not enter LOCKED after the bias state, status {status}"
    assert (outputs.band, outputs.trim, outputs.m) == (9, 21, 7), f"codes {outputs}"
    assert not outputs.preset and not outputs.en_helper and outputs.en_sscp and bench.en_dcc, f"outputs {outputs}"
    # Band 9 tops out far under 1.2 GHz, so the watch must see loss of lock and turn the helper on.
    lost = await bench.run(200, until=lambda b: b.outputs.en_helper)
    assert lost, f"loss-of-lock watch silent in manual mode, status {bench.status}"
    assert await bench.read("LOSSES") >= 1
    assert bench.outputs.band == 9 and bench.status.state != "SEARCH"
    await bench.run(8)
    assert watch.states(False) == {"BIAS"} and {"LOCKED", "ACQUIRE"} <= watch.states(True, since) <= set(RUNNING), \
        f"EN_DCC low after {sorted(watch.states(False))}, high after {sorted(watch.states(True, since))}"


# RING BIAS BYPASS

def bypass_runs(trace):
    """(first period, length) of each run of BYPASS high."""
    runs = []
    for cycle, (_, bypass, _) in enumerate(trace):
        if bypass and runs and sum(runs[-1]) == cycle:
            runs[-1][1] += 1
        elif bypass:
            runs.append([cycle, 1])
    return [tuple(run) for run in runs]


@case("bypass_sequence")
async def bypass_sequence(dut):
    # BYPASS is registered from the state, so it follows the state one period late. The status read in the period
    # after a register write is stale and judges nothing.
    bench = Bench(dut, corner_parameters("tt"))
    trace = []  # (state or None, BYPASS, RST) each period
    watch = DccWatch()

    def record(bench_now):
        state = bench_now.status.state if bench_now.status_fresh else None
        trace.append((state, bench_now.bypass, bench_now.outputs.rst))
        watch(bench_now)

    bench.on_cycle = record
    await lock(bench, 24)
    await hold(bench, 64)
    segments = [("reset", 0, len(trace), "SEARCH")]

    # RESTARTS
    starts = (("restart", "CTRL", 0b101, "SEARCH"), ("manual start", "CTRL", 0b011, "LOCKED"),
              ("manual restart", "PULSE", 3, "LOCKED"))
    for name, register, value, after in starts:
        begin = len(trace)
        watch.started(bench)
        await bench.write(register, value)
        await bench.run(BIAS_CYCLES + 24)
        segments.append((name, begin, len(trace), after))

    # DISABLED
    watch.started(bench)
    await bench.write("CTRL", 0b000)
    await bench.run(8)

    # BIAS STATES
    assert trace[0][1], "BYPASS low in the first period after the release"
    for name, begin, end, after in segments:
        runs = bypass_runs(trace[begin:end])
        assert len(runs) == 1 and runs[0][1] == BIAS_CYCLES, f"{name}: BYPASS high in runs {runs}"
        fall = begin + sum(runs[0])
        assert trace[fall - 1][2] and not trace[fall][2], f"{name}: BYPASS and RST fall on different edges"
        assert trace[fall - 2][0] == "BIAS" and trace[fall - 1][0] == after, \
            f"{name}: BYPASS fell after states {trace[fall - 2][0]}, {trace[fall - 1][0]}, expected BIAS, {after}"

    # EVERY PERIOD
    judged = set()
    for cycle in range(1, len(trace)):
        state, bypass = trace[cycle - 1][0], trace[cycle][1]
        if state is not None:
            judged.add(state)
            assert bypass == (state in ("IDLE", "BIAS")), f"BYPASS {int(bypass)} in period {cycle}, after {state}"
    missing = set(STATES) - {"NO_BAND"} - judged
    assert not missing, f"states never judged: {sorted(missing)}"

    # DCC ENABLE
    assert watch.states(False) == set(CALIBRATION) | {"IDLE"} and watch.states(True) == set(RUNNING), \
        f"EN_DCC low after {sorted(watch.states(False))}, high after {sorted(watch.states(True))}"
