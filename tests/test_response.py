import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import blocks
from edges import MeasurementError

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import params as model_params  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
START_HZ = 556e6
GAIN = 230e6


def pump_vctrl(time, volts=0.638, swing=0.058, recover=20e-9, left=0.0038):
    """The filter node under a 2 ns dn pulse at 15 ns and an up pulse at 85 ns."""
    moved = np.zeros_like(time)
    for at, sign in ((blocks.RESPONSE_DOWN, -1), (blocks.RESPONSE_UP, 1)):
        during = np.clip((time - at) / blocks.RESPONSE_PULSE, 0, 1)
        after = np.where(time > at + blocks.RESPONSE_PULSE,
                         np.exp(-np.clip(time - at - blocks.RESPONSE_PULSE, 0, None) / recover), 1.0)
        moved += sign * np.where(time > at, left + (swing * during - left) * after, 0.0)
    return volts + moved


def ring_record(share, pole, spacing=2e-12, stop=blocks.RESPONSE_STOP, swing=0.058):
    """A ring on f0 + K (v + share (lag - v)), integrated on its own fine grid, as a sine on vco_div."""
    time = np.arange(0, stop, spacing)
    vctrl = pump_vctrl(time, swing=swing, left=0.0038 * swing / 0.058)
    lag = np.empty_like(vctrl)
    state = vctrl[0]
    decay = math.exp(-spacing / pole)
    for index, value in enumerate(vctrl):
        lag[index] = state
        state = value + (state - value) * decay
    hertz = START_HZ + GAIN * (vctrl - vctrl[0] + share * (lag - vctrl))
    phase = np.concatenate([[0.0], np.cumsum(0.5 * (hertz[1:] + hertz[:-1]) * spacing)]) + 0.1
    return time, vctrl, VDD / 2 * (1 + np.sin(2 * np.pi * phase))


def write_record(path, time, vctrl, divided, step=5):
    rows = "".join(f"{t:.9e} {v:.9e} {d:.9e}\n" for t, v, d in zip(time[::step], vctrl[::step], divided[::step]))
    path.write_text("time v(vctrl) v(vco_div)\n" + rows)
    return path


@pytest.mark.parametrize("share, pole", [(1.2, 2.6e-9), (0.6, 5.2e-9), (1.0, 1.3e-9)])
def test_fit_response_known_answer(share, pole):
    time, vctrl, divided = ring_record(share, pole)
    fitted = blocks.fit_response(time, vctrl, divided, VDD / 2)
    assert fitted["share"] == pytest.approx(share, rel=0.03)
    assert fitted["pole_s"] == pytest.approx(pole, rel=0.05)
    assert fitted["gain_hz_per_v"] == pytest.approx(GAIN, rel=0.02)
    assert fitted["misfit"] < 0.01


def test_fit_response_of_an_instant_ring():
    time, vctrl, divided = ring_record(0.0, 2.6e-9)
    fitted = blocks.fit_response(time, vctrl, divided, VDD / 2)
    assert fitted["share"] < 0.05
    assert fitted["gain_hz_per_v"] == pytest.approx(GAIN, rel=0.02)


def test_read_response_from_a_file(tmp_path):
    path = write_record(tmp_path / "response_waves.txt", *ring_record(1.2, 2.6e-9))
    fitted = blocks.read_response(path, VDD)
    assert fitted["share"] == pytest.approx(1.2, rel=0.03)
    assert fitted["pole_s"] == pytest.approx(2.6e-9, rel=0.05)


def test_read_response_bad_files(tmp_path):
    with pytest.raises(MeasurementError):
        blocks.read_response(tmp_path / "missing.txt", VDD)
    with pytest.raises(MeasurementError):
        blocks.read_response(CASES / "response_garbled.txt", VDD)
    time, vctrl, divided = ring_record(1.2, 2.6e-9)
    path = tmp_path / "no_vctrl.txt"
    path.write_text("time v(vco_div)\n" + "".join(f"{t:.9e} {d:.9e}\n" for t, d in zip(time[::5], divided[::5])))
    with pytest.raises(MeasurementError):
        blocks.read_response(path, VDD)


def test_fit_response_of_a_small_swing():
    # c2 drawn in c1's cell moves vctrl by about 8 mV under the same pulse
    time, vctrl, divided = ring_record(1.2, 2.6e-9, swing=0.009)
    fitted = blocks.fit_response(time, vctrl, divided, VDD / 2)
    assert fitted["share"] == pytest.approx(1.2, rel=0.05)
    assert fitted["pole_s"] == pytest.approx(2.6e-9, rel=0.1)
    time, vctrl, divided = ring_record(1.2, 2.6e-9, swing=0.003)
    with pytest.raises(MeasurementError, match="moves by"):
        blocks.fit_response(time, vctrl, divided, VDD / 2)


def test_fit_response_refuses_a_record_without_a_step():
    time, _, divided = ring_record(1.2, 2.6e-9)
    with pytest.raises(MeasurementError, match="moves by"):
        blocks.fit_response(time, np.full_like(time, 0.638), divided, VDD / 2)


def test_fit_response_refuses_a_short_record():
    time, vctrl, divided = ring_record(1.2, 2.6e-9, stop=20e-9)
    with pytest.raises(MeasurementError, match="ring periods"):
        blocks.fit_response(time, vctrl, divided, VDD / 2)


def test_fit_response_refuses_a_falling_gain():
    time, vctrl, divided = ring_record(1.2, 2.6e-9)
    mirrored = 2 * vctrl[0] - vctrl
    with pytest.raises(MeasurementError):
        blocks.fit_response(time, mirrored, divided, VDD / 2)


def test_fit_response_refuses_a_ring_that_does_not_follow():
    time, vctrl, _ = ring_record(1.2, 2.6e-9)
    rng = np.random.default_rng(7)
    steps = START_HZ * (1 + 0.02 * rng.standard_normal(len(time)))
    phase = np.cumsum(steps * (time[1] - time[0]))
    divided = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    with pytest.raises(MeasurementError):
        blocks.fit_response(time, vctrl, divided, VDD / 2)


# model oscillator

TB = """`timescale 1ns / 1fs
module response_tb;
  real vctrl;
  logic out_div;
  real frequency_hz;
  vco_model vco (.vctrl(vctrl), .band(3'd4), .preset(1'b0), .out_div(out_div), .frequency_hz(frequency_hz));
  initial begin
    vctrl = 0.6;
    #100 vctrl = 0.55;
    #60 $finish;
  end
  always @(posedge out_div) if ($realtime > 100.0) $display("edge %0.6f", $realtime);
endmodule
"""


def model_edges(tmp_path, share, pole):
    """Rising edges of the model's ring after vctrl steps from 0.6 to 0.55 V at 100 ns."""
    tables = tmp_path / "tables"
    tables.mkdir()
    volts = [0.3, 0.6, 0.9, 1.2]
    row = model_params._line([500e6 + 200e6 * (v - 0.6) for v in volts])
    (tables / "vco.txt").write_text("4\n" + model_params._line(volts) + row * 8 + model_params._line([share, pole]))
    (tmp_path / "tb.sv").write_text(TB)
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(binary), str(tmp_path / "tb.sv"),
                    str(ROOT / "model" / "vco_model.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(binary), f"+tables={tables}"], capture_output=True, text=True, check=True)
    return [float(line.split()[1]) * 1e-9 for line in done.stdout.splitlines() if line.startswith("edge")]


def expected_edges(share, pole, count):
    """Edges of f(v) = 500 MHz + 200 MHz/V (v - 0.6) with v + share (lag - v), from phase 0 at 0 s."""
    before, after, step = 500e6, 490e6, -0.05 * 200e6
    start = 100e-9 * before

    def phase(seconds):
        return start + after * seconds - share * step * pole * (1 - math.exp(-seconds / pole))

    found = []
    for cycle in range(math.floor(start) + 1, math.floor(start) + 1 + count):
        low, high = 0.0, 60e-9
        for _ in range(100):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if phase(middle) < cycle else (low, middle)
        found.append(100e-9 + 0.5 * (low + high))
    return found


@pytest.mark.parametrize("share, pole", [(1.2, 2.6e-9), (0.6, 5.2e-9), (0.0, 1e-9)])
def test_model_ring_follows_its_response(tmp_path, share, pole):
    found = model_edges(tmp_path, share, pole)
    assert len(found) >= 25
    expected = expected_edges(share, pole, len(found))
    assert np.max(np.abs(np.array(found) - expected)) < 0.1e-12


def test_model_ring_response_shifts_the_edges(tmp_path):
    # the lag holds the ring near 500 MHz for a few ns: 0.0312 cycles, 62 ps, by 30 ns
    (tmp_path / "lagging").mkdir()
    (tmp_path / "instant").mkdir()
    lagging = model_edges(tmp_path / "lagging", 1.2, 2.6e-9)
    instant = model_edges(tmp_path / "instant", 0.0, 1e-9)
    shift = instant[14] - lagging[14]
    assert shift == pytest.approx(1.2 * 0.05 * 200e6 * 2.6e-9 / 490e6, rel=0.02)
