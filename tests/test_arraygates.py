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
    text = arraygates.inline_benches(arraygates.DECK.read_text(), arraygates.DECK)
    text = text.replace("Aclock 0 clk krespike_bench_clock\n", "")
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


def test_gate_deck_keeps_the_cosim_port_order():
    deck = arraygates.gate_deck(arraygates.DECK.read_text(), arraygates.DECK)
    cosim = arraygates.subckt_ports(arraygates.COSIM.read_text(), "krespike_sequencer", arraygates.COSIM)
    assert arraygates.subckt_ports(deck, "krespike_sequencer", "deck") == cosim
    calls = [line for line in re.sub(r"\n\+", " ", deck).splitlines() if line.startswith("Xgates ")]
    assert len(calls) == 1
    assert calls[0].split()[1:] == cosim + ["krespike_sequencer_gates"]


def test_cosim_ports_match_the_gate_netlist():
    arraygates.check_ports(arraygates.COSIM.read_text(), arraygates.COSIM)


def test_cosim_in_another_order_is_refused():
    text = arraygates.COSIM.read_text().replace("ztest_site2 ztest_site1 ztest_site0",
                                                "ztest_site0 ztest_site1 ztest_site2", 1)
    with pytest.raises(arraygates.GatesError, match="sequencer_cosim.sp: krespike_sequencer has ports"):
        arraygates.check_ports(text, arraygates.COSIM)


def test_cosim_without_the_subcircuit_is_refused():
    with pytest.raises(arraygates.GatesError, match="expected one .subckt krespike_sequencer, found 0"):
        arraygates.check_ports("* nothing\n", arraygates.COSIM)


def test_included_bench_files_are_written_out_but_the_cosim():
    text = arraygates.inline_benches(".include benches/parts.sp\n.include benches/sequencer_cosim.sp\n", "deck")
    assert ".include benches/parts.sp" not in text
    assert ".subckt krespike_bench_electrode" in text
    assert text.endswith(".include benches/sequencer_cosim.sp\n")


def test_missing_included_bench_file_is_named():
    with pytest.raises(arraygates.GatesError, match="deck.sp: included benches/nosuch.sp is missing"):
        arraygates.inline_benches(".include benches/nosuch.sp\n", "deck.sp")
