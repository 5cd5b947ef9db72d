# ---------------------------------------------------------------------------
# test_convmeas.py   Known-answer tests of the converter measurement
# ---------------------------------------------------------------------------

import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import convmeas  # noqa: E402

HALF = 25e-9


def synthetic(path, fires, efficiency=0.6, vin=3.3, iload=1e-3, step=0.5e-9,
              packet=100e-12, droop_share=1.0, end=None):
    """Write a fire train: each fire lifts VOUT by packet/5nF and the load drains it.

    Input charge arrives only during the 10 ns after each fire, so a window that
    does not start and end on fires would read a wrong efficiency.
    """
    end = end or fires[-1] + 3 * HALF
    cout = 5e-9
    vout = 1.2
    phase = 0.0
    qin = ein = eout = aout = 0.0
    rows = []
    time = 0.0
    pending = list(fires)
    # input energy per fire set so that eout/ein is exact over whole intervals
    mean_interval = (fires[-1] - fires[0]) / (len(fires) - 1)
    energy_per_fire = iload * 1.2 * mean_interval / efficiency
    while time <= end:
        if pending and time >= pending[0]:
            pending.pop(0)
            phase = vin - phase
            vout += packet / cout
        recent = [t for t in fires if t <= time and time - t < 10e-9]
        current_in = (energy_per_fire / vin / 10e-9) if recent else 0.0
        qin += current_in * step
        ein += current_in * vin * step
        eout += iload * 1.2 * step
        aout += vout * step
        vout -= iload * droop_share * step / cout
        rows.append((time, vin, vout, phase, qin, ein, eout, aout))
        time += step
    with open(path, "w") as handle:
        handle.write(" ".join(convmeas.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def regular_fires(count, interval=100e-9, first=50e-9):
    return [first + k * interval for k in range(count)]


def test_known_efficiency(tmp_path):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(14), efficiency=0.6)
    figures = convmeas.measure(convmeas.read_table(path), 0.0, 10, HALF)
    assert figures["eff_pct"] == pytest.approx(60.0, abs=0.5)
    assert figures["fire_intervals"] == 10
    assert figures["window_us"] == pytest.approx(1.0, rel=1e-3)
    assert figures["iin_ua"] == pytest.approx(1e3 * 1.2 / 0.6 / 3.3, rel=0.02)


def test_window_start_swept_across_one_interval(tmp_path):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(16), efficiency=0.58)
    table = convmeas.read_table(path)
    readings = []
    for k in range(11):
        start = 40e-9 + k * 10e-9
        readings.append(convmeas.measure(table, start, 10, HALF)["eff_pct"])
    assert max(readings) - min(readings) <= 0.5
    assert all(abs(reading - 58.0) <= 0.5 for reading in readings)


def test_edge_quantised_fires_read_one_efficiency(tmp_path):
    path = tmp_path / "conv.dat"
    # 1 mA and 107 pC a fire want a fire every 107 ns, but fires come on 25 ns
    # clock edges, so VOUT at a fire wanders over one half period of droop.
    # Fire to fire, ten intervals read up to about 2 points apart; between
    # equal levels before the fires they read the same.
    fires = [10.76e-9 + 25e-9 * round(k * 107 / 25) for k in range(1, 22)]
    synthetic(path, fires, efficiency=0.65, iload=1e-3, packet=107e-12)
    table = convmeas.read_table(path)
    readings, raw = [], []
    for k in range(8):
        figures = convmeas.measure(table, fires[k] - 1e-9, 10, HALF)
        readings.append(figures["eff_pct"])
        first, last = fires[k], fires[k + 10]
        energy_in = convmeas.value_at(table, "ein", last) - convmeas.value_at(table, "ein", first)
        energy_out = convmeas.value_at(table, "eout", last) - convmeas.value_at(table, "eout", first)
        raw.append(100.0 * energy_out / energy_in)
    expected = 100.0 * 1.2 * 107e-9 * 1e-3 / (1.2 * 1e-3 * (fires[-1] - fires[0]) / 20 / 0.65)
    assert max(raw) - min(raw) > 1.0
    assert max(readings) - min(readings) < 0.2
    assert all(abs(reading - expected) < 0.2 for reading in readings)


def test_factor_of_two_in_efficiency_is_seen(tmp_path):
    one, two = tmp_path / "a.dat", tmp_path / "b.dat"
    synthetic(one, regular_fires(12), efficiency=0.3)
    synthetic(two, regular_fires(12), efficiency=0.6)
    low = convmeas.measure(convmeas.read_table(one), 0.0, 10, HALF)["eff_pct"]
    high = convmeas.measure(convmeas.read_table(two), 0.0, 10, HALF)["eff_pct"]
    assert high / low == pytest.approx(2.0, rel=0.02)


def test_mean_and_ripple(tmp_path):
    path = tmp_path / "conv.dat"
    # 100 pC on 5 nF is 20 mV a fire and 1 mA drains it in 100 ns, so the
    # output saws between 1.19 and 1.21 V
    synthetic(path, regular_fires(12), packet=100e-12, iload=1e-3)
    figures = convmeas.measure(convmeas.read_table(path), 0.0, 10, HALF)
    assert figures["ripple_mv"] == pytest.approx(20.0, abs=0.5)
    assert figures["vout_mean"] == pytest.approx(1.2, abs=0.001)


def test_output_falling_gives_negative_drift_not_positive(tmp_path):
    path = tmp_path / "conv.dat"
    # load drains twice what the fires give: the mean must sit below the start
    synthetic(path, regular_fires(12), packet=50e-12, iload=1e-3)
    figures = convmeas.measure(convmeas.read_table(path), 0.0, 10, HALF)
    assert figures["vout_mean"] < 1.2


def test_bursts_counted_in_both_orders():
    single_then_pair = [0.0, 200e-9, 225e-9, 500e-9]
    pair_then_single = [0.0, 25e-9, 300e-9, 500e-9]
    assert max(convmeas.bursts(single_then_pair, HALF)) == 2
    assert max(convmeas.bursts(pair_then_single, HALF)) == 2
    assert max(convmeas.bursts([0.0, 25e-9, 50e-9, 400e-9], HALF)) == 3


def test_too_few_intervals_fails(tmp_path):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(6))
    with pytest.raises(convmeas.MeasureError, match="fire intervals"):
        convmeas.measure(convmeas.read_table(path), 0.0, 10, HALF)


def test_window_with_no_fire_fails(tmp_path):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(3), end=2e-6)
    with pytest.raises(convmeas.MeasureError, match="no whole interval"):
        convmeas.measure(convmeas.read_table(path), 1e-6, 10, HALF)


CLOCK = "half_period 2.5e-08\nfirst_edge 1.05e-08\n"


def write_plan(path, text):
    path.write_text(text)
    return str(path)


def test_plan_count_is_used_at_light_and_full_load(tmp_path):
    light, heavy = tmp_path / "light.dat", tmp_path / "heavy.dat"
    # 0.1 mA with 1 us intervals and 1 mA with 100 ns ones, each with the
    # count its bench would plan (two and ten), read in both orders
    synthetic(light, regular_fires(5, interval=1e-6, first=0.5e-6), iload=0.1e-3, packet=100e-12)
    synthetic(heavy, regular_fires(14), iload=1e-3, packet=100e-12)
    two = convmeas.read_plan(write_plan(tmp_path / "two.plan", "intervals 2\n" + CLOCK))
    ten = convmeas.read_plan(write_plan(tmp_path / "ten.plan", "intervals 10\n" + CLOCK))
    two, ten = two["intervals"], ten["intervals"]
    for table, count, span in ((heavy, ten, 1.0), (light, two, 2.0), (heavy, two, 0.2),
                               (light, ten, None)):
        if span is None:
            with pytest.raises(convmeas.MeasureError, match="at least 10"):
                convmeas.measure(convmeas.read_table(table), 0.0, count, HALF)
            continue
        figures = convmeas.measure(convmeas.read_table(table), 0.0, count, HALF)
        assert figures["fire_intervals"] == count
        assert figures["window_us"] == pytest.approx(span, abs=1e-3)
        assert figures["vout_mean"] == pytest.approx(1.2, abs=0.001)


@pytest.mark.parametrize("text, message", [
    ("", "no interval count"),
    (CLOCK, "no interval count"),
    ("intervals\n" + CLOCK, "expected one of"),
    ("intervals two\n" + CLOCK, "could not convert"),
    ("intervals 2.5\n" + CLOCK, "not a whole count"),
    ("intervals 0\n" + CLOCK, "not a whole count"),
    ("intervals 2\nintervals 4\n" + CLOCK, "once each"),
    ("windows 2\n" + CLOCK, "expected one of"),
    ("intervals 2\nstart -1e-9\n" + CLOCK, "out of range"),
    ("intervals 2\nstart 5e-8\nstart 5e-8\n" + CLOCK, "once each"),
    ("start 5e-8\n" + CLOCK, "no interval count"),
    ("intervals 2\nfirst_edge 1.05e-08\n", "no clock half period"),
    ("intervals 2\nhalf_period 2.5e-08\n", "no first clock edge"),
    ("intervals 2\nhalf_period 25\nfirst_edge 1.05e-08\n", "half period 25 s is out of range"),
    ("intervals 2\nhalf_period 2.5e-08\nfirst_edge -1e-9\n", "first edge -1e-9 s is out of range"),
    ("intervals 2\n" + CLOCK + "half_period 2.5e-08\n", "once each"),
])
def test_garbled_plan_fails(tmp_path, text, message):
    with pytest.raises(convmeas.MeasureError, match=message):
        convmeas.read_plan(write_plan(tmp_path / "conv.plan", text))


def test_plan_start_moves_the_window(tmp_path, capsys):
    path = tmp_path / "conv.dat"
    # an opening fire at 50 ns, then fires every 100 ns from 250 ns: a start
    # of 120 ns opens the window at 250 ns, no start at 50 ns
    synthetic(path, [50e-9] + regular_fires(13, first=250e-9))
    plan = convmeas.read_plan(write_plan(tmp_path / "a.plan", "start 1.2e-07\nintervals 4\n" + CLOCK))
    assert plan == {"intervals": 4, "start": pytest.approx(120e-9),
                    "half_period": pytest.approx(25e-9), "first_edge": pytest.approx(10.5e-9)}
    late = write_plan(tmp_path / "late.plan", "intervals 4\nstart 1.2e-07\n" + CLOCK)
    early = write_plan(tmp_path / "early.plan", "intervals 4\n" + CLOCK)
    for plan, span in ((late, 0.4), (early, 0.5)):
        assert convmeas.main([str(path), "--plan", plan, "--only", "window_us"]) == 0
        name, value = capsys.readouterr().out.split("=")
        assert name.strip() == "window_us"
        assert float(value) == pytest.approx(span, abs=1e-3)


def test_missing_plan_fails(tmp_path):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(12))
    assert convmeas.main([str(path), "--plan", str(tmp_path / "absent.plan")]) == 1


def test_interval_count_is_required(tmp_path):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(12))
    with pytest.raises(SystemExit):
        convmeas.main([str(path)])


def test_missing_file_fails(tmp_path):
    assert convmeas.main([str(tmp_path / "absent.dat"), "--intervals", "10", "--half-period",
                          "25e-9", "--first-edge", "10.5e-9"]) == 1


def test_clock_is_required_without_a_plan(tmp_path, capsys):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(12))
    assert convmeas.main([str(path), "--intervals", "10"]) == 1
    assert "--half-period" in capsys.readouterr().err
    assert convmeas.main([str(path), "--intervals", "10", "--half-period", "25e-9",
                          "--first-edge", "10.5e-9", "--only", "fire_intervals"]) == 0


def test_clock_on_the_command_line_beside_a_plan_fails(tmp_path, capsys):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(12))
    plan = write_plan(tmp_path / "conv.plan", "intervals 10\n" + CLOCK)
    assert convmeas.main([str(path), "--plan", plan, "--half-period", "25e-9"]) == 1
    assert "plan gives the clock" in capsys.readouterr().err


def test_missing_column_fails(tmp_path):
    path = tmp_path / "conv.dat"
    path.write_text("time vin vout p1 qin ein eout\n0 3.3 1.2 0 0 0 0\n")
    with pytest.raises(convmeas.MeasureError, match="aout"):
        convmeas.read_table(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(12))
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(convmeas.MeasureError, match=":41:"):
        convmeas.read_table(path)


def test_short_line_fails(tmp_path):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(12))
    text = path.read_text().splitlines()
    text[10] = " ".join(text[10].split()[:-1])
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(convmeas.MeasureError, match="fields"):
        convmeas.read_table(path)


def test_main_prints_named_figures(tmp_path, capsys):
    path = tmp_path / "conv.dat"
    synthetic(path, regular_fires(12))
    plan = write_plan(tmp_path / "conv.plan", "intervals 10\n" + CLOCK)
    assert convmeas.main([str(path), "--plan", plan, "--only", "eff_pct,fire_intervals"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("eff_pct = ")
    assert lines[1] == "fire_intervals = 10"
    assert not math.isnan(float(lines[0].split("=")[1]))


def landing_train(path, edges, delay=3e-9, tau=8e-9, packet=100e-12, step=0.25e-9, end=None,
                  half=HALF):
    """Single-fire bursts whose charge lands on VOUT with time constant tau, no load."""
    cout = 5e-9
    end = end or edges[-1] + 4 * half
    rows = []
    time = 0.0
    while time <= end:
        fired = [e + delay for e in edges if e + delay <= time]
        vout = 1.2 + sum(packet / cout * (1 - math.exp(-(time - t) / tau)) for t in fired)
        phase = 3.3 * (len(fired) % 2)
        rows.append((time, 3.3, vout, phase, time * 1e-3, time * 3.3e-3, time * 1.2e-3, time * 1.2))
        time += step
    with open(path, "w") as handle:
        handle.write(" ".join(convmeas.COLUMNS) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


@pytest.mark.parametrize("tau", [8e-9, 20e-9])
def test_landed_fraction_known(tmp_path, tau):
    path = tmp_path / "conv.dat"
    edges = [10.5e-9 + k * 8 * HALF for k in range(12)]
    landing_train(path, edges, tau=tau)
    figures = convmeas.measure(convmeas.read_table(path), 0.0, 10, HALF, first_edge=10.5e-9)
    expected = 100.0 * (1 - math.exp(-(HALF - 3e-9) / tau))
    assert figures["landed_pct"] == pytest.approx(expected, abs=1.0)
    assert figures["vout_settled"] > figures["vout_sampled"]


def test_landed_fraction_needs_a_whole_burst(tmp_path):
    path = tmp_path / "conv.dat"
    edges = [10.5e-9 + k * 8 * HALF for k in range(3)]
    landing_train(path, edges, end=edges[-1] + 10e-9)
    table = convmeas.read_table(path)
    with pytest.raises(convmeas.MeasureError):
        convmeas.landing(table, [edges[-1] + 3e-9], HALF, 10.5e-9)


def test_landed_fraction_at_the_plans_clock(tmp_path, capsys):
    # A 22.2 MHz clock (45 ns period, first edge at 12.5 ns): the comparator
    # samples 22.5 ns after each edge, so 19.5 ns after a fire that lands
    # with 8 ns. The plan of a 20 MHz clock would sample at the wrong
    # instants, off the run's own edges.
    half, first = 22.5e-9, 12.5e-9
    path = tmp_path / "conv.dat"
    edges = [first + k * 8 * half for k in range(12)]
    landing_train(path, edges, tau=8e-9, half=half)
    expected = 100.0 * (1 - math.exp(-(half - 3e-9) / 8e-9))
    readings = {}
    for name, clock in (("fast", f"half_period {half}\nfirst_edge {first}\n"), ("slow", CLOCK)):
        plan = write_plan(tmp_path / f"{name}.plan", "intervals 10\n" + clock)
        assert convmeas.main([str(path), "--plan", plan, "--only", "landed_pct"]) == 0
        readings[name] = float(capsys.readouterr().out.split("=")[1])
    assert readings["fast"] == pytest.approx(expected, abs=1.0)
    assert abs(readings["slow"] - expected) > 5.0
