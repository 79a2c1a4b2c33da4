import subprocess
from math import exp

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import need_tool
from ipmor import IpmorError, measure

THRESHOLDS = {f"{kind}_{edge}": value for kind, value in
              (("input", 0.5), ("output", 0.5), ("slew_lower", 0.2), ("slew_upper", 0.8)) for edge in ("rise", "fall")}
THRESHOLDS["slew_derate"] = 1.0
VDD = 1.4
RESISTANCE, CAPACITANCE, RAMP, START = 1e3, 1e-12, 0.5e-9, 0.2e-9
TAU = RESISTANCE * CAPACITANCE


def closed_form(t):
    """Rising output of an RC driven by a 0 to VDD ramp of RAMP seconds that starts at START."""
    t = t - START
    if t <= 0:
        return 0.0
    if t <= RAMP:
        return VDD / RAMP * (t - TAU * (1 - exp(-t / TAU)))
    return VDD - VDD * TAU / RAMP * (exp(RAMP / TAU) - 1) * exp(-t / TAU)


def when(fraction):
    return brentq(lambda t: closed_form(t) - fraction * VDD, START, START + 20 * TAU)


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    need_tool("ngspice")
    folder = tmp_path_factory.mktemp("rc")
    deck = f"""* single rc driven by a ramp
Vin in 0 PWL(0 0 {START} 0 {START + RAMP} {VDD} 20n {VDD})
R1 in out {RESISTANCE}
C1 out 0 {CAPACITANCE}
Vfall inb 0 PWL(0 {VDD} {START} {VDD} {START + RAMP} 0 20n 0)
R2 inb outb {RESISTANCE}
C2 outb 0 {CAPACITANCE} ic={VDD}
.options klu
.control
set filetype=binary
tran 1p 8n 0 1p
write rc.raw v(in) v(out) v(inb) v(outb)
.endc
.end
"""
    (folder / "rc.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc.raw"


@pytest.mark.flow
def test_rc_ramp_against_closed_form(rc_raw):
    time, waves = measure.read_raw(rc_raw, ["in", "out", "inb", "outb"])
    delay = when(0.5) - (START + RAMP / 2)
    slew = when(0.8) - when(0.2)
    assert delay > 0.5e-9 and slew > 1e-9
    rise = measure.measure_edge(time, waves["in"], waves["in"], waves["out"], THRESHOLDS, VDD, "rise")
    fall = measure.measure_edge(time, waves["inb"], waves["inb"], waves["outb"], THRESHOLDS, VDD, "fall")
    for result in (rise, fall):
        assert result["delay"] == pytest.approx(delay, rel=2e-3, abs=0)
        assert result["wire"] == pytest.approx(delay, rel=2e-3, abs=0)
        assert result["slew"] == pytest.approx(slew, rel=2e-3, abs=0)
        # the driver pin here is the source itself, a linear ramp whose 20% to 80% span is 0.6 of it
        assert result["pin_slew"] == pytest.approx(0.6 * RAMP, rel=2e-3, abs=0)


@pytest.mark.flow
def test_an_inverting_driver_is_measured_on_the_opposite_output_edge(rc_raw):
    # the rising and the falling ramp start together, so a rising input into a falling wire has the
    # delay and slew of either pair alone
    time, waves = measure.read_raw(rc_raw, ["in", "inb", "outb"])
    delay = when(0.5) - (START + RAMP / 2)
    result = measure.measure_edge(time, waves["in"], waves["inb"], waves["outb"], THRESHOLDS, VDD, "rise", "fall")
    assert result["delay"] == pytest.approx(delay, rel=2e-3, abs=0)
    assert result["wire"] == pytest.approx(delay, rel=2e-3, abs=0)
    assert result["slew"] == pytest.approx(when(0.8) - when(0.2), rel=2e-3, abs=0)
    swapped = measure.measure_edge(time, waves["in"], waves["inb"], waves["outb"], THRESHOLDS, VDD, "rise", "rise")
    assert swapped["delay"] is None and swapped["slew"] is None


@pytest.mark.flow
def test_swapped_edge_finds_nothing(rc_raw):
    time, waves = measure.read_raw(rc_raw, ["in", "out"])
    result = measure.measure_edge(time, waves["in"], waves["in"], waves["out"], THRESHOLDS, VDD, "fall")
    assert result == {"delay": None, "wire": None, "slew": None, "pin_slew": None}


def test_slew_derate_scales_slew():
    time = np.linspace(0, 1e-9, 1001)
    wave = time / 1e-9 * VDD
    derated = dict(THRESHOLDS, slew_derate=0.5)
    plain = measure.measure_edge(time, wave, wave, wave, THRESHOLDS, VDD, "rise")["slew"]
    halved = measure.measure_edge(time, wave, wave, wave, derated, VDD, "rise")["slew"]
    assert plain == pytest.approx(0.6e-9, rel=1e-6, abs=0)
    assert halved == pytest.approx(1.2e-9, rel=1e-6, abs=0)


def ramp(time, start, span, edge):
    """A linear edge between 0 and VDD over span seconds from start."""
    share = np.clip((time - start) / span, 0.0, 1.0)
    return VDD * (share if edge == "rise" else 1.0 - share)


def test_falling_wire_on_synthetic_ramps():
    time = np.linspace(0.0, 4e-9, 4001)
    source = ramp(time, 0.2e-9, 1e-9, "fall")
    driver = ramp(time, 0.5e-9, 1e-9, "fall")
    receiver = ramp(time, 0.9e-9, 2e-9, "fall")
    result = measure.measure_edge(time, source, driver, receiver, THRESHOLDS, VDD, "fall")
    assert result["delay"] == pytest.approx(1.9e-9 - 0.7e-9, rel=1e-9, abs=0)
    assert result["wire"] == pytest.approx(1.9e-9 - 1.0e-9, rel=1e-9, abs=0)
    assert result["slew"] == pytest.approx(1.2e-9, rel=1e-9, abs=0)
    assert result["pin_slew"] == pytest.approx(0.6e-9, rel=1e-9, abs=0)


def test_inverting_driver_delay_starts_at_the_input_edge_that_it_inverts():
    # the input pulses high, so its fall at 2.7 ns is the wrong edge to time the delay from
    time = np.linspace(0.0, 4e-9, 4001)
    source = np.minimum(ramp(time, 0.2e-9, 1e-9, "rise"), ramp(time, 2.2e-9, 1e-9, "fall"))
    driver = ramp(time, 0.5e-9, 1e-9, "fall")
    receiver = ramp(time, 0.9e-9, 2e-9, "fall")
    assert measure.crossing(time, source, 0.5 * VDD, "fall") == pytest.approx(2.7e-9, rel=1e-9, abs=0)
    result = measure.measure_edge(time, source, driver, receiver, THRESHOLDS, VDD, "rise", "fall")
    assert result["delay"] == pytest.approx(1.9e-9 - 0.7e-9, rel=1e-9, abs=0)
    assert result["wire"] == pytest.approx(1.9e-9 - 1.0e-9, rel=1e-9, abs=0)
    assert result["slew"] == pytest.approx(1.2e-9, rel=1e-9, abs=0)


def test_crossing_interpolates():
    assert measure.crossing([0.0, 1.0, 2.0], [0.0, 0.4, 1.2], 0.8, "rise") == pytest.approx(1.5)
    assert measure.crossing([0.0, 1.0], [1.0, 0.0], 0.25, "fall") == pytest.approx(0.75)
    assert measure.crossing([0.0, 1.0], [0.0, 0.5], 0.8, "rise") is None
    # in the last interval, between unequal steps
    assert measure.crossing([0.0, 1.0, 3.0], [0.0, 0.2, 1.0], 0.6, "rise") == pytest.approx(2.0)
    # the last crossing counts, after a glitch through the level
    assert measure.crossing([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.9, 0.1, 0.5, 1.0], 0.7, "rise") == pytest.approx(3.4)


def test_bound_edges():
    assert measure.passes(measure.error_pct(105.01e-12, 100e-12)) is False
    assert measure.passes(measure.error_pct(104.99e-12, 100e-12)) is True
    assert measure.passes(measure.error_pct(94.99e-12, 100e-12)) is False
    # at a 30 ps reference the 2 ps floor decides
    assert measure.error_pct(32e-12, 30e-12) == pytest.approx(5.0)
    assert measure.passes(measure.error_pct(31.99e-12, 30e-12)) is True
    assert measure.passes(measure.error_pct(32.01e-12, 30e-12)) is False


def test_failed_point_is_bounded_by_window():
    assert measure.error_pct(None, 1e-9, window=3e-9) == pytest.approx(200.0)
    with pytest.raises(IpmorError):
        measure.error_pct(None, 1e-9)
    with pytest.raises(IpmorError):
        measure.error_pct(1e-9, None)


def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert measure.worst({"b": 3.0, "a": 1.0}) == ("b", 3.0)
    assert measure.worst({"a": 3.0, "b": 1.0}) == ("a", 3.0)
    with pytest.raises(IpmorError):
        measure.worst({})
    with pytest.raises(IpmorError):
        measure.worst({"a": float("nan"), "b": 1.0})


def test_missing_raw_fails(tmp_path):
    with pytest.raises(IpmorError, match="no raw file"):
        measure.read_raw(tmp_path / "absent.raw", ["out"])


@pytest.mark.flow
def test_garbled_raw_fails(tmp_path, rc_raw):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"Title: nothing\nNo. Variables: x\n" + bytes(range(200)))
    with pytest.raises(IpmorError):
        measure.read_raw(garbled, ["out"])
    cut = tmp_path / "cut.raw"
    cut.write_bytes(rc_raw.read_bytes()[:300])
    with pytest.raises(IpmorError):
        measure.read_raw(cut, ["out"])


@pytest.mark.flow
def test_missing_vector_fails(rc_raw):
    with pytest.raises(IpmorError, match="no vector"):
        measure.read_raw(rc_raw, ["nowhere"])


def test_compare_refuses_a_reference_without_a_crossing():
    reference = {"p": {"delay": None, "wire": 1e-10, "slew": 1e-10, "window": 8e-9}}
    model = {"p": {"delay": 1e-10, "wire": 1e-10, "slew": 1e-10, "window": 8e-9}}
    with pytest.raises(IpmorError):
        measure.compare(reference, model)
    with pytest.raises(IpmorError):
        measure.compare({"q": model["p"]}, model)
