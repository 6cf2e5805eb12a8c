import re
from pathlib import Path

import pytest

from krespike import arraygates

ROOT = Path(__file__).resolve().parent.parent


def test_gate_deck_takes_the_netlist_and_an_analog_clock():
    deck = arraygates.gate_deck(arraygates.DECK.read_text(), arraygates.DECK)
    assert not re.search(r"^\.model\s+\S+\s+d_cosim", deck, re.MULTILINE)
    assert not re.search(r"^\.model\s+\S+\s+d_osc", deck, re.MULTILINE)
    assert ".include build/array_gates/krespike_sequencer_gates.sp" in deck
    assert "vclk clk 0 pulse({vdd} 0 312.5n" in deck
    assert "Xadc line held sample clock_d adc_vdd 0 krespike_bench_adc" in deck


def test_gate_deck_names_a_missing_line():
    text = arraygates.DECK.read_text().replace("Aclock 0 clk krespike_bench_clock\n", "")
    with pytest.raises(arraygates.GatesError, match="array.sp: expected one line 'Aclock 0 clk"):
        arraygates.gate_deck(text, arraygates.DECK)


def test_gate_config_points_the_array_bench_at_the_gate_deck():
    text = arraygates.gate_config(arraygates.CONFIG.read_text(), arraygates.CONFIG, Path("build/g.sp"))
    assert 'name = "array"\ndeck = "build/g.sp"\npost = "python3 -m krespike.array array"\nminutes = 1440' in text
    assert text.count('deck = "benches/array.sp"') == 0


def test_gate_config_without_the_array_bench_is_refused():
    with pytest.raises(arraygates.GatesError, match="krespikeamp.toml: no array bench"):
        arraygates.gate_config('name = "noise"\n', Path("signoff/krespikeamp.toml"), Path("build/g.sp"))


def test_figures_are_read_from_the_summary_line():
    output = "array tt_1v20_37C: tone_gain_db=39.9, crosstalk_db=-71.2\nrow array_typical, met\n"
    assert arraygates.figures(output) == {"tone_gain_db": 39.9, "crosstalk_db": -71.2}
    assert arraygates.figures("array tt_1v20_37C: ngspice: Error: timestep too small\n") == {}
