# ======================================================================
# test_gate_post.py  Known answers for the gate bench's pulse reader
# ======================================================================
import numpy as np
import pytest

from tests.bench_loader import load_bench

from whirl.measure import MeasureError

post = load_bench("gate_post")

PS = 1e-12
NS = 1e-9
VDD = 1.8
T_VCO = 1 / 2.4e9
CYCLE = 24 * T_VCO
EDGE = 20 * PS
NAMES = ["time", "v(out)", "v(clkn)", "v(gate_en)", "v(vco_en)"]


# ---- Synthetic runs --------------------------------------------------

def ramps(events, start_level):
    """Breakpoints of a logic wave from (time, level) pairs with 20 ps edges."""
    times, values, level = [0.0], [start_level], start_level
    for time, new in events:
        times += [time - EDGE / 2, time + EDGE / 2]
        values += [level, new]
        level = new
    return np.array(times), VDD * np.array(values, dtype=float)


def pulses_wave(rises, highs):
    events = []
    for rise, high in zip(rises, highs):
        events += [(rise, 1), (rise + high, 0)]
    return ramps(events, 0)


def run(tmp_path, duty=0.5, narrow=None, runt=None, phase_step=1 / 16, skip_burst=None,
        standbys=2):
    """Write a run of the bench's shape and return its folder.

    narrow = (pulse index, width) shortens one output pulse, runt = time
    adds a 0.8 V excursion of 100 ps at out, skip_burst empties one burst."""
    opens, closes = [], []
    for k in range(16):
        opens.append(2 * CYCLE + 2 * k * CYCLE + (k * phase_step + 0.3) * T_VCO)
        closes.append(opens[-1] + CYCLE)
    standby = []
    for k in range(standbys):
        base = 36 * CYCLE + 12 * k * CYCLE
        opens.append(base + 0.55 * T_VCO)
        closes.append(base + 2 * CYCLE + 0.55 * T_VCO)
        standby.append((base + 8 * CYCLE, base + 11 * CYCLE))
    stop = 36 * CYCLE + 12 * standbys * CYCLE + 6 * CYCLE

    clock_rises = np.arange(0.5 * NS, stop - T_VCO, T_VCO)
    clock = pulses_wave(clock_rises, np.full(clock_rises.size, duty * T_VCO))
    out_rises = [rise for rise in clock_rises
                 if any(start + 3 * T_VCO < rise < end + 3 * T_VCO
                        for index, (start, end) in enumerate(zip(opens, closes))
                        if index != skip_burst)]
    highs = np.full(len(out_rises), duty * T_VCO)
    if narrow is not None:
        highs[narrow[0]] = narrow[1]
    out_times, out_values = pulses_wave(out_rises, highs)
    if runt is not None:
        out_times = np.append(out_times, [runt, runt + 50 * PS, runt + 100 * PS])
        out_values = np.append(out_values, [0.0, 0.8, 0.0])
        order = np.argsort(out_times, kind="stable")
        out_times, out_values = out_times[order], out_values[order]
    gate = ramps(sorted([(t, 1) for t in opens] + [(t, 0) for t in closes]), 0)
    vco = ramps(sorted([(a, 0) for a, _ in standby] + [(b, 1) for _, b in standby]), 1)

    waves = [(out_times, out_values), clock, gate, vco]
    time = np.unique(np.concatenate([np.linspace(0, stop, 4000)] + [w[0] for w in waves]))
    time = time[(time >= 0) & (time <= stop)]
    columns = [time] + [np.interp(time, *wave) for wave in waves]
    header = "".join(f" {name:<15}" for name in NAMES)
    body = "".join("".join(f" {value: .10e}" for value in row) + "\n"
                   for row in np.column_stack(columns))
    (tmp_path / post.WAVE).write_text(header + "\n" + body)
    return tmp_path


# ---- Known answers ---------------------------------------------------

def test_whole_pulses_read_as_their_duty(tmp_path):
    figures = post.judge(run(tmp_path) / post.WAVE, VDD)
    assert figures["min_pulse_pct"] == pytest.approx(50, abs=0.05)
    assert figures["false_pulses"] == 0
    assert figures["phase_gap_pct"] == pytest.approx(100 / 16, abs=0.5)


def test_low_phase_is_read_as_well(tmp_path):
    # 0.7 high leaves a 0.3 low, so a swapped edge would read 70
    figures = post.judge(run(tmp_path, duty=0.7) / post.WAVE, VDD)
    assert figures["min_pulse_pct"] == pytest.approx(30, abs=0.05)


@pytest.mark.parametrize("index", [3, 300])
def test_narrow_pulse_found_early_or_late(tmp_path, index):
    figures = post.judge(run(tmp_path, narrow=(index, 0.2 * T_VCO)) / post.WAVE, VDD)
    assert figures["min_pulse_pct"] == pytest.approx(20, abs=0.05)


def test_runt_in_standby_is_a_narrow_false_pulse(tmp_path):
    figures = post.judge(run(tmp_path, runt=36 * CYCLE + 9.5 * CYCLE) / post.WAVE, VDD)
    assert figures["false_pulses"] == 1
    # width at 20 % of vdd of a 0.8 V triangle 100 ps wide
    assert figures["min_pulse_pct"] == pytest.approx(100 * 55 * PS / T_VCO, rel=0.02)


# ---- Runs that can't be judged ---------------------------------------

def test_enable_edges_at_one_phase_fail(tmp_path):
    with pytest.raises(post.BenchError, match="gap"):
        post.judge(run(tmp_path, phase_step=0) / post.WAVE, VDD)


def test_glitch_on_gate_en_fails(tmp_path):
    folder = run(tmp_path)
    text = (folder / post.WAVE).read_text().split("\n")
    rows = [line.split() for line in text[1:] if line.strip()]
    # gate_en up for a few samples in the middle of a low gap
    middle = 2 * CYCLE + 1.5 * CYCLE
    times = np.array([float(row[0]) for row in rows])
    for index in np.flatnonzero((times > middle) & (times < middle + 100 * PS)):
        rows[index][3] = f"{VDD:.10e}"
    (folder / post.WAVE).write_text(text[0] + "\n" + "\n".join(" ".join(row) for row in rows))
    with pytest.raises(post.BenchError, match="holds a level"):
        post.judge(folder / post.WAVE, VDD)


def test_empty_burst_fails(tmp_path):
    with pytest.raises(post.BenchError, match="whole pulses"):
        post.judge(run(tmp_path, skip_burst=5) / post.WAVE, VDD)


def test_missing_standby_fails(tmp_path):
    with pytest.raises(post.BenchError, match="vco_en"):
        post.judge(run(tmp_path, standbys=1) / post.WAVE, VDD)


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.judge(tmp_path / post.WAVE, VDD)
    folder = run(tmp_path)
    lines = (folder / post.WAVE).read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (folder / post.WAVE).write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        post.judge(folder / post.WAVE, VDD)


def test_main_exits_non_zero_without_a_wave(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr("sys.argv", ["gate_post.py", "--dir", str(tmp_path), "--vdd", "1.8"])
    assert post.main() == 1
    assert "min_pulse_pct" not in capsys.readouterr().out
