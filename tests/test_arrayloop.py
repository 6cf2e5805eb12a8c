import numpy as np
import pytest

from krespike import arrayloop
from krespike.arraynoise import ArrayNoiseError
from krespike.post import PostError

MIDRAIL = (arrayloop.ROOT / "circuits" / "krespike_midrail.sp").read_text()


def test_split_puts_the_follower_gate_on_a_port():
    split = arrayloop.split_midrail(MIDRAIL, "krespike_midrail.sp")
    assert split.startswith(".subckt krespike_midrail_split vref fb vbn vdd vss")
    assert "XF1 tap fb vref vbn vdd vss krespike_midrail_follower" in split
    assert split.rstrip().endswith(".ends krespike_midrail_split")
    assert ".subckt krespike_midrail_follower" not in split
    assert ".subckt krespike_foot_follower" not in split


def test_split_needs_the_closed_follower():
    text = MIDRAIL.replace("XF1 tap vref vref", "XF1 tap vref out")
    with pytest.raises(ArrayNoiseError, match="cells.spice: expected one follower XF1 closed on vref"):
        arrayloop.split_midrail(text, "cells.spice")


def test_split_needs_the_block():
    with pytest.raises(ArrayNoiseError, match="cells.spice: expected one krespike_midrail subcircuit, found 0"):
        arrayloop.split_midrail(".subckt krespike_midrail_follower in fb out\n.ends\n", "cells.spice")


def test_array_opens_the_vref_loop_only():
    split = arrayloop.split_array(arrayloop.ARRAY.read_text(), arrayloop.ARRAY, "vref")
    assert "Xmidrail vref fb_open vbn vdd vss krespike_midrail_split\nVinject vref fb_open dc 0 ac 0" in split
    assert "pulse(0 0.001 2e-05 1u 1u 1)\nIinject 0 fb_open dc 0 ac 0\n" in split
    assert "Xline_rail vline vbn vdd vss krespike_midrail\n" in split
    assert "Xfoot vref vfoot vfoot vbn vdd vss krespike_foot_follower\n" in split


def test_array_opens_the_foot_loop_only():
    split = arrayloop.split_array(arrayloop.ARRAY.read_text(), arrayloop.ARRAY, "foot")
    assert "Xfoot vref fb_open vfoot vbn vdd vss krespike_foot_follower\nVinject vfoot fb_open dc 0 ac 0" in split
    assert "Xmidrail vref vbn vdd vss krespike_midrail\n" in split


def test_array_without_the_closing_line_is_refused():
    with pytest.raises(ArrayNoiseError, match="array.sp: expected one line 'Xfoot vref vfoot vfoot"):
        arrayloop.split_array(".subckt krespike_array\n.ends\n", "array.sp", "foot")


def test_unknown_loop_is_refused(capsys):
    assert arrayloop.main(["line"]) == 2
    assert "usage: python3 -m krespike.arrayloop {vref,foot}" in capsys.readouterr().err


def ringing_step(time, damping, frequency=13e3):
    after = np.clip(time - arrayloop.STEP_AT_S, 0, None)
    omega = 2 * np.pi * frequency
    ring = np.exp(-damping * omega * after) * np.cos(omega * np.sqrt(1 - damping ** 2) * after)
    return 0.6 + arrayloop.STEP_V * np.where(time >= arrayloop.STEP_AT_S, 1 - ring, 0)


def test_step_response_reads_the_overshoot():
    time = np.arange(0, 400e-6, 0.5e-6)
    overshoot = arrayloop.step_response(time, ringing_step(time, 0.3), "step.raw")
    assert overshoot == pytest.approx(100 * np.exp(-np.pi * 0.3 / np.sqrt(1 - 0.3 ** 2)), rel=0.05)


def test_step_response_refuses_a_ring_that_grows():
    time = np.arange(0, 400e-6, 0.5e-6)
    with pytest.raises(PostError, match="step.raw: the closed loop has not settled"):
        arrayloop.step_response(time, ringing_step(time, -0.01), "step.raw")


def test_step_response_refuses_a_level_that_misses_the_step():
    time = np.arange(0, 400e-6, 0.5e-6)
    level = 0.6 + 0.5 * (ringing_step(time, 0.3) - 0.6)
    with pytest.raises(PostError, match="the rail moved 0.5 mV for a 1 mV step"):
        arrayloop.step_response(time, level, "step.raw")
