"""Known answers of the behavioural model"""

import json
import math

import numpy as np
import pytest

from potentiostat import model
from potentiostat.model import Cell, ModelError


# Readout

def test_ideal_readout_reads_the_current(parameters):
    result = model.readout(parameters(), [500.0, -500.0, 10.0])
    print(f"ideal readout: {result}")
    assert result == pytest.approx([-1.0, 1.0, -0.02])
    assert model.reading(result) == pytest.approx([500.0, -500.0, 10.0])


def test_pure_gain_error(parameters):
    result = model.reading(model.readout(parameters(feedback_ohm=40400.0), [500.0, -250.0]))
    print(f"1% high Rf reads {result}")
    assert result == pytest.approx([505.0, -252.5])


def test_pure_offset(parameters):
    result = model.reading(model.readout(parameters(offset_v=2e-3), [0.0, 100.0, -100.0]))
    print(f"2 mV offset reads {result}")
    assert result == pytest.approx([-1.0, 99.0, -101.0])


def test_each_half_uses_its_own_copy_ratio(parameters):
    halves = parameters(source={"at_zero": 0.0505, "change": 0.0, "order": 1.0},
                        sink={"at_zero": 0.0495, "change": 0.0, "order": 1.0})
    result = model.reading(model.readout(halves, [400.0, -400.0]))
    print(f"halves read {result}")
    assert result == pytest.approx([404.0, -396.0])


def test_copy_ratio_change_with_current(parameters):
    curved = parameters(source={"at_zero": 0.05, "change": 0.004, "order": 2.0})
    result = model.transimpedance(curved, [0.0, 250.0, 500.0])
    print(f"transimpedance {result}")
    assert result == pytest.approx([2000.0, 2002.0, 2008.0])


# Supply transfer

def single_pole(frequency, dc=20.0, pole=1e4):
    return dc / (1.0 + 1j * frequency / pole)


def test_single_pole_supply_transfer(parameters):
    frequency = np.logspace(2, 6, 41)
    response = single_pole(frequency)
    pole = parameters(supply_hz=frequency.tolist(), supply_real_ua_per_v=[response.real.tolist()],
                      supply_imag_ua_per_v=[response.imag.tolist()])
    between = np.array([1.5e3, 1e4, 3.3e4])
    result = model.supply_transfer(pole, between)
    print(f"transfer at {between}: {np.abs(result)}")
    assert np.abs(result) == pytest.approx(np.abs(single_pole(between)), rel=0.01)
    assert np.angle(result[1], deg=True) == pytest.approx(-45.0, abs=0.5)

    # A 10 mV sine at the pole reads 0.2 / sqrt(2) uA peak.
    time = np.linspace(0.0, 1e-3, 2001)
    ripple = model.supply_ripple(pole, time, 0.01, 1e4)
    assert np.max(np.abs(ripple)) == pytest.approx(0.2 / math.sqrt(2.0), rel=0.01)
    assert ripple[0] == pytest.approx(0.01 * 10.0, rel=0.01)


def test_supply_transfer_refuses_frequencies_outside_its_table(parameters):
    with pytest.raises(ModelError, match="outside"):
        model.supply_transfer(parameters(), 10.0)


def flat_rows(*levels):
    """Real rows of a flat transfer at each level, for the table's two frequencies."""
    return [[level, level] for level in levels]


@pytest.mark.parametrize("sink, source", [(20.0, 4.0), (4.0, 20.0)])
def test_supply_transfer_follows_cell_current_and_direction(parameters, sink, source):
    table = parameters(supply_current_ua=[-500.0, 0.0, 500.0], supply_real_ua_per_v=flat_rows(sink, 10.0, source),
                       supply_imag_ua_per_v=flat_rows(0.0, 0.0, 0.0))
    current = np.array([-500.0, -250.0, 0.0, 250.0, 500.0])
    result = model.supply_transfer(table, 1e4, current)
    print(f"transfer at {current} uA: {result.real}")
    expected = [sink, (sink + 10.0) / 2.0, 10.0, (source + 10.0) / 2.0, source]
    assert result.real == pytest.approx(expected)

    # A ripple on a sinking then a sourcing current takes each side's size.
    time = np.array([0.0, 5e-5])
    ripple = model.supply_ripple(table, time, 0.01, 1e4, np.array([-500.0, 500.0]))
    assert ripple == pytest.approx([0.01 * sink, -0.01 * source])


def test_supply_transfer_refuses_currents_beyond_its_table(parameters):
    table = parameters(supply_current_ua=[-500.0, 500.0], supply_real_ua_per_v=flat_rows(1.0, 2.0),
                       supply_imag_ua_per_v=flat_rows(0.0, 0.0))
    assert model.supply_transfer(table, 1e3, 540.0).real == pytest.approx(2.0)
    with pytest.raises(ModelError, match="outside -500 uA to 500 uA"):
        model.supply_transfer(table, 1e3, 600.0)


def test_replay_refuses_ripple_above_half_its_sample_rate(parameters):
    with pytest.raises(ModelError, match="sample rate above 2000 Hz"):
        model.replay(parameters(), 0.25, ripple=(0.01, 1e3))


# Noise

def test_noise_density_doubles_power_at_the_corner(parameters):
    flicker = parameters(noise_floor_pa=80.0, flicker_corner_hz=100.0)
    result = model.noise_density(flicker, [100.0, 1e6])
    assert result == pytest.approx([80e-12 * math.sqrt(2.0), 80e-12], rel=1e-3)


def test_white_density_gives_its_rms(parameters):
    white = parameters(noise_floor_pa=100.0)
    series = model.noise_series(white, 200000, 2000.0, seed=3)
    rms = float(np.std(series))
    print(f"white 100 pA/rtHz at 2 kHz: {rms * 1e3:.4f} nA rms")
    assert rms == pytest.approx(100e-12 * math.sqrt(1000.0) * 1e6, rel=0.02)


def test_flicker_series_follows_its_density(parameters):
    flicker = parameters(noise_floor_pa=100.0, flicker_corner_hz=100.0)
    series = model.noise_series(flicker, 2**18, 2000.0, seed=5)
    spectrum = np.abs(np.fft.rfft(series * 1e-6)) ** 2 * 2.0 / (2000.0 * series.size)
    frequency = np.fft.rfftfreq(series.size, 1.0 / 2000.0)
    for low, high in ((5.0, 15.0), (500.0, 900.0)):
        band = (frequency >= low) & (frequency <= high)
        expected = np.mean(model.noise_density(flicker, frequency[band]) ** 2)
        print(f"{low:g} to {high:g} Hz: {np.mean(spectrum[band]) / expected:.3f} of the density")
        assert np.mean(spectrum[band]) == pytest.approx(expected, rel=0.1)


def test_noise_series_repeats_with_its_seed(parameters):
    white = parameters()
    first = model.noise_series(white, 1000, 2000.0, seed=7)
    assert np.array_equal(first, model.noise_series(white, 1000, 2000.0, seed=7))
    assert not np.array_equal(first, model.noise_series(white, 1000, 2000.0, seed=8))


# Cell dummy

def test_cell_without_double_layer_is_its_resistors():
    time = np.linspace(0.0, 1.0, 11)
    result = Cell(cdl_f=0.0).current(time, 0.805 * time)
    assert result[-1] == pytest.approx(0.805 / 1610.0 * 1e6)


def test_cell_ramp_on_a_blocking_layer():
    # With Rct far above the rest, a ramp m charges Cdl through 310 ohm: I = m Cdl (1 - exp(-t / tau)).
    cell = Cell(charge_ohm=1e15, cdl_f=1e-6)
    time = np.linspace(0.0, 2e-3, 9)
    result = cell.current(time, 10.0 * time)
    expected = 10.0 * 1e-6 * (1.0 - np.exp(-time / 310e-6)) * 1e6
    print(f"ramp current {result}")
    assert result == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_cell_settles_at_its_dc_resistance():
    time = np.linspace(0.0, 0.1, 201)
    result = Cell(cdl_f=1e-6).current(time, np.full(time.size, 0.5))
    # The step finds Cdl empty, so at first only the 310 ohm limits the current.
    assert result[0] == pytest.approx(0.5 / 310.0 * 1e6, rel=1e-6)
    assert result[-1] == pytest.approx(0.5 / 1610.0 * 1e6, rel=1e-6)


def test_cell_refuses_unequal_records():
    with pytest.raises(ModelError, match="matching"):
        Cell().current([0.0, 1.0, 2.0], [0.0, 1.0])
    with pytest.raises(ModelError, match="ascend"):
        Cell().current([0.0, 2.0, 1.0], [0.0, 1.0, 0.0])


# Replay

def test_triangle_reaches_both_ends():
    time, cell_v = model.triangle(0.25, 100.0)
    assert time[-1] == pytest.approx(12.8)
    assert cell_v.max() == pytest.approx(0.8)
    assert cell_v.min() == pytest.approx(-0.8)
    assert cell_v[-1] == pytest.approx(0.0)


def test_replay_reads_the_cell_through_the_readout(parameters):
    gained = parameters(feedback_ohm=40400.0, offset_v=-1e-3)
    time, cell_v, true_ua, out, read_ua = model.replay(gained, 0.25, Cell(cdl_f=1e-7), sample_hz=1000.0)
    difference = read_ua - (1.01 * true_ua + 0.5)
    print(f"replay: {time.size} points, peak {true_ua.max():.2f} uA, largest noise {np.max(np.abs(difference)):.4f} uA")
    # On a ramp m the dummy draws V / (Rs + Rct) + m Cdl (Rct / (Rs + Rct))^2.
    assert true_ua.max() == pytest.approx((0.8 / 1610.0 + 0.25 * 1e-7 * (1300.0 / 1610.0) ** 2) * 1e6, abs=1e-3)
    assert np.max(np.abs(difference)) < 0.01


# Refused parameters

@pytest.mark.parametrize("name", ["feedback_ohm", "offset_v", "source", "sink", "supply_hz", "noise_floor_pa",
                                  "flicker_corner_hz", "corner", "supply_imag_ua_per_v",
                                  "supply_current_ua"])
def test_missing_parameter_is_refused(name, table):
    data = table()
    del data[name]
    with pytest.raises(ModelError, match=f"missing parameter {name}"):
        model.Parameters.from_dict(data)


@pytest.mark.parametrize("changes, message", [
    ({"feedback_ohm": "40k"}, "feedback_ohm"),
    ({"feedback_ohm": -40000.0}, "feedback_ohm"),
    ({"offset_v": float("nan")}, "offset_v"),
    ({"source": {"at_zero": 0.05, "change": 0.0}}, "missing parameter order"),
    ({"sink": {"at_zero": 0.05, "change": 2.0, "order": 1.0}}, "sink.change"),
    ({"supply_real_ua_per_v": [[0.0]]}, "supply_real_ua_per_v"),
    ({"supply_real_ua_per_v": [0.0, 0.0]}, "one for each cell current"),
    ({"supply_current_ua": [500.0, -500.0]}, "ascending"),
    ({"supply_hz": [1e6, 1e3]}, "ascending"),
    ({"noise_floor_pa": 0.0}, "noise_floor_pa"),
    ({"flicker_corner_hz": -1.0}, "negative"),
])
def test_garbled_parameter_is_refused(changes, message, table):
    with pytest.raises(ModelError, match=message):
        model.Parameters.from_dict(table(**changes))


def test_load_round_trip(tmp_path, parameters):
    path = tmp_path / "model.json"
    model.save(parameters(offset_v=1e-4), path)
    assert model.load(path) == parameters(offset_v=1e-4)


def test_load_refuses_missing_and_garbled_files(tmp_path, table):
    with pytest.raises(ModelError, match="no model parameters"):
        model.load(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(table())[:-20])
    with pytest.raises(ModelError, match="garbled"):
        model.load(path)
