# ---------------------------------------------------------------------------
# test_model.py  Model equations, block data and the agreement draw
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from pelta import agree, model, modelbench, trim
from pelta.levels import LSB
from pelta.post.array import DataError

CASES = Path(__file__).resolve().parent / "cases"
STEP = model.ISB_STEP


def linear_buffer(offset=1e-3, gain=1.0, grid=(0.0, 1.0, 2.0), parity_skew=0.0):
    """A buffer whose output is GAIN x the lower tap plus OFFSET plus k/16 of a step."""
    out = {}
    for parity in (0, 1):
        for k in range(16):
            fraction = k / 16 + parity * parity_skew * k
            out[(parity, k)] = [gain * low + offset + fraction * STEP for low in grid]
    return model.Buffer(tuple(grid), out)


def even_taps(bottom=0.1, pitch=0.2, step=STEP):
    """Taps with segment m starting PITCH above m-1 and ISB step STEP."""
    return {(m, i): (bottom + m * pitch + i * step, bottom + m * pitch + (i + 1) * step)
            for m in range(8) for i in range(16)}


# ---------------------------------------------------------------- equations

def test_split_reads_segment_isb_and_lsb():
    assert model.split(0) == (0, 0, 0)
    assert model.split(0x408) == (4, 0, 8)
    assert model.split(2047) == (7, 15, 15)
    assert model.split(0x1a3) == (1, 10, 3)


@pytest.mark.parametrize("code", [-1, 2048, 3.0, True, "7"])
def test_split_refuses_bad_codes(code):
    with pytest.raises(ValueError):
        model.split(code)


def test_interpolate_is_linear_and_held_outside():
    grid, values = [0.0, 1.0, 3.0], [0.0, 10.0, 30.0]
    assert model.interpolate(grid, values, 0.5) == pytest.approx(5.0)
    assert model.interpolate(grid, values, 2.0) == pytest.approx(20.0)
    assert model.interpolate(grid, values, -1.0) == 0.0
    assert model.interpolate(grid, values, 4.0) == 30.0


def test_buffer_offset_and_weight_of_a_known_buffer():
    buffer = linear_buffer(offset=0.7e-3)
    assert buffer.offset(0, 0.5) == pytest.approx(0.7e-3)
    assert buffer.offset(1, 1.5) == pytest.approx(0.7e-3)
    for k in (0, 1, 7, 8, 15):
        assert buffer.weight(0, k, 1.2) == pytest.approx(k / 16)


def test_buffer_keeps_the_parities_apart():
    buffer = linear_buffer(parity_skew=1e-3)
    assert buffer.weight(0, 8, 1.0) == pytest.approx(0.5)
    assert buffer.weight(1, 8, 1.0) == pytest.approx(0.5 + 8e-3)


def test_buffer_refuses_a_missing_code_or_a_falling_grid():
    good = linear_buffer()
    missing = dict(good.out)
    del missing[(1, 15)]
    with pytest.raises(ValueError):
        model.Buffer(good.grid, missing)
    with pytest.raises(ValueError):
        model.Buffer((0.0, 2.0, 1.0), good.out)
    short = dict(good.out)
    short[(0, 3)] = short[(0, 3)][:2]
    with pytest.raises(ValueError):
        model.Buffer(good.grid, short)


def test_level_follows_the_equation():
    taps, buffer = even_taps(), linear_buffer(offset=0.5e-3)
    low, high = taps[(3, 5)]
    code = (3 << 8) | (5 << 4) | 12
    assert model.level(code, taps, buffer) == pytest.approx(low + 0.5e-3 + 12 / 16 * (high - low))


def test_level_uses_the_actual_tap_step():
    taps, buffer = even_taps(step=2 * STEP), linear_buffer(offset=0.0)
    code = (0 << 8) | (2 << 4) | 8
    low, high = taps[(0, 2)]
    # half the units carry half of a step twice the nominal one
    assert model.level(code, taps, buffer) == pytest.approx(low + 0.5 * (high - low))


def test_levels_of_an_ideal_string_rise_by_a_sixteenth_step():
    volts = model.levels(even_taps(pitch=16 * STEP), linear_buffer(offset=0.0, grid=(0.0, 1.5, 3.0)))
    assert len(volts) == 2048
    steps = [b - a for a, b in zip(volts, volts[1:])]
    assert min(steps) == pytest.approx(STEP / 16)
    assert max(steps) == pytest.approx(STEP / 16)


def test_buffer_error_reads_offset_and_slope():
    buffer = linear_buffer(offset=2e-3, gain=1 - 40e-6)
    offset, slope = model.buffer_error(buffer)
    assert offset == pytest.approx(2e-3 - 40e-6 * 1.0)
    assert slope == pytest.approx(-40e-6)


# ---------------------------------------------------------------- noise

def log_grid(low, high, per_decade=20):
    count = int(round(per_decade * math.log10(high / low)))
    return [low * 10 ** (n / per_decade) for n in range(count + 1)]


def test_integrate_white_noise():
    frequency = log_grid(1, 1e7)
    density = [50e-9] * len(frequency)
    assert model.integrate(frequency, density, 10, 1e6) == pytest.approx(50e-9 * math.sqrt(1e6 - 10), rel=1e-9)


def test_integrate_flicker_noise():
    frequency = log_grid(1, 1e6, per_decade=200)
    corner = 1e-6
    density = [corner / math.sqrt(f) for f in frequency]
    expected = corner * math.sqrt(math.log(1e5 / 1.0))
    assert model.integrate(frequency, density, 1.0, 1e5) == pytest.approx(expected, rel=2e-3)


@pytest.mark.parametrize("frequency, density, low, high", [
    ([1, 10, 5], [1, 1, 1], 1, 5),
    ([1, 10, 100], [1, 1], 1, 10),
    ([1, 10, 100], [1, 1, 1], 0.5, 10),
    ([1, 10, 100], [1, 1, 1], 1, 200),
    ([1, 10, 100], [1, float("nan"), 1], 1, 10),
])
def test_integrate_refuses_bad_spectra(frequency, density, low, high):
    with pytest.raises(ValueError):
        model.integrate(frequency, density, low, high)


@pytest.mark.parametrize("gain", [1.0, 0.38])
def test_bandwidth_of_a_single_pole(gain):
    frequency = log_grid(1, 1e8)
    pole = 1.5e6
    magnitude = [gain / math.sqrt(1 + (f / pole) ** 2) for f in frequency]
    assert model.bandwidth(frequency, magnitude) == pytest.approx(pole, rel=0.01)


def test_bandwidth_refuses_a_flat_response():
    with pytest.raises(ValueError):
        model.bandwidth([1, 10, 100], [1.0, 0.99, 0.98])


def test_noise_lsb_of_white_noise():
    frequency = log_grid(1, 1e7)
    density = [LSB / 1e3] * len(frequency)
    assert model.noise_lsb(frequency, density, 1e6 + 1) == pytest.approx(1.0, rel=1e-6)


# ---------------------------------------------------------------- block data

def write_weights(path, rows):
    path.write_text("".join(f"{point} {code} {low} {out}\n" for point, code, low, out in rows))


def weight_rows(grid=(0.05, 0.10, 0.15), offset=1e-3):
    rows, point = [], 0
    for code in range(32):
        k = code % 16
        for low in grid:
            rows.append((point, code, low, low + offset + k / 16 * STEP))
            point += 1
    return rows


def test_read_buffer_of_a_known_sweep(tmp_path):
    path = tmp_path / "weights.txt"
    write_weights(path, weight_rows())
    buffer = modelbench.read_buffer(path)
    assert buffer.grid == (0.05, 0.10, 0.15)
    assert buffer.offset(1, 0.1) == pytest.approx(1e-3)
    assert buffer.weight(0, 5, 0.12) == pytest.approx(5 / 16)


def test_read_buffer_takes_the_falling_half_of_a_serpentine(tmp_path):
    rows = weight_rows()
    odd = [row for row in rows if row[1] % 2]
    even = [row for row in rows if not row[1] % 2]
    path = tmp_path / "weights.txt"
    write_weights(path, even + list(reversed(odd)))
    assert modelbench.read_buffer(path).weight(1, 3, 0.1) == pytest.approx(3 / 16)


@pytest.mark.parametrize("damage", ["missing_code", "repeated", "garbled", "other_grid", "code_range", "columns"])
def test_read_buffer_refuses_damaged_files(tmp_path, damage):
    rows = weight_rows()
    if damage == "missing_code":
        rows = [row for row in rows if row[1] != 17]
    elif damage == "repeated":
        rows.append(rows[5])
    elif damage == "other_grid":
        rows = [(p, c, low + (0.01 if c == 4 and low > 0.12 else 0), out) for p, c, low, out in rows]
    elif damage == "code_range":
        rows.append((99, 32, 0.05, 0.05))
    path = tmp_path / "weights.txt"
    write_weights(path, rows)
    if damage == "garbled":
        path.write_text(path.read_text().replace("0.1 ", "0.1x ", 1))
    elif damage == "columns":
        path.write_text(path.read_text() + "1 2 3\n")
    with pytest.raises(DataError):
        modelbench.read_buffer(path)


def test_read_buffer_refuses_a_missing_file(tmp_path):
    with pytest.raises(DataError):
        modelbench.read_buffer(tmp_path / "none.txt")


def test_written_transfer_reads_back_through_the_trim(tmp_path):
    volts = model.levels(even_taps(), linear_buffer())
    modelbench.write_transfer(tmp_path / "transfer.csv", volts)
    back = trim.read_transfer(tmp_path / "transfer.csv")
    assert back == pytest.approx(volts, abs=1e-9)


def test_tested_transfer_is_the_tester_file_read_back(tmp_path, capsys):
    volts = trim.read_transfer(CASES / "trim_model_tt.csv")
    tested = modelbench.tested_transfer(tmp_path, volts)
    assert tested == pytest.approx(volts, abs=1e-9)
    assert trim.read_transfer(tmp_path / "transfer_trim.csv") == tested
    assert capsys.readouterr().err == ""


def test_tested_transfer_reports_a_refusal_and_goes_on(tmp_path, capsys):
    volts = trim.read_transfer(CASES / "trim_broken_wrong_reading.csv")
    assert modelbench.tested_transfer(tmp_path, volts) == pytest.approx(volts, abs=1e-9)
    assert capsys.readouterr().err == ("model bench: the trim would reject this part: levels far from their"
                                       " neighbours in a segment (over 3.52 mV off) at code 1000\n")


# ---------------------------------------------------------------- agreement

def test_draw_is_fixed_and_inside_the_span():
    volts = [0.05 + 0.001 * code for code in range(2048)]
    first, second = agree.draw(volts), agree.draw(volts)
    assert first == second
    assert len(first) == 64 and first == sorted(first) and len(set(first)) == 64
    assert all(0.1 <= volts[code] <= 1.9 for code in first)
    assert agree.draw(volts, seed=1) != first


def test_draw_refuses_too_few_codes():
    volts = [3.0] * 2000 + [1.0] * 48
    with pytest.raises(ValueError):
        agree.draw(volts)


def test_worst_error_in_both_orders():
    model_levels = {1: 1.0, 2: 2.0, 3: 3.0}
    small, large = 0.1 * LSB, 0.3 * LSB
    circuit = {1: 1.0 + small, 2: 2.0 - large, 3: 3.0}
    assert agree.worst_error(model_levels, circuit, [1, 2, 3]) == (pytest.approx(0.3), 2)
    circuit = {1: 1.0 - large, 2: 2.0 + small, 3: 3.0}
    assert agree.worst_error(model_levels, circuit, [1, 2, 3]) == (pytest.approx(0.3), 1)
    with pytest.raises(ValueError):
        agree.worst_error(model_levels, circuit, [])
