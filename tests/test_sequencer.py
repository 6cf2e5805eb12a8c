from pathlib import Path

import pytest

from krespike import sequencer

CASES = Path(__file__).resolve().parent / "cases"


def test_count_is_read_past_failure_lines():
    text = "FAIL at 937.500 ns: after the clock edge, frame is 0, expected 1\nfailures = 1\n"
    assert sequencer.count(text, "failures", "bench.log") == 1


def test_missing_count_names_the_log():
    with pytest.raises(sequencer.SequencerError, match="bench.log: no line 'failures = N'"):
        sequencer.count("# unknown output bits before reset: 12\n", "failures", "bench.log")


@pytest.mark.parametrize("line", ["failures = many", "failures = -1", "failures: 0", "failures = 0 of 12",
                                  "failures ="])
def test_garbled_count_is_refused(line):
    with pytest.raises(sequencer.SequencerError, match="unreadable line"):
        sequencer.count(f"{line}\n", "failures", "bench.log")


def test_count_printed_twice_is_refused():
    with pytest.raises(sequencer.SequencerError, match="2 lines of unknown_outputs"):
        sequencer.count("unknown_outputs = 0\nunknown_outputs = 3\n", "unknown_outputs", "reset.log")


def test_other_names_are_not_taken_for_the_count():
    with pytest.raises(sequencer.SequencerError, match="no line"):
        sequencer.count("failures_seen = 0\n", "failures", "bench.log")


def test_failed_compile_names_the_testbench(tmp_path):
    testbench = CASES / "sequencer_syntax_error_tb.sv"
    with pytest.raises(sequencer.SequencerError, match="sequencer_syntax_error_tb.sv: iverilog failed"):
        sequencer.run_test(tmp_path, "bench", sequencer.DESIGN, testbench, "failures")
    assert (tmp_path / "bench_compile.log").read_text()


def test_simulation_without_a_count_fails(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="no line 'failures = N'"):
        sequencer.run_test(tmp_path, "bench", sequencer.DESIGN, CASES / "sequencer_silent_tb.sv", "failures")


def test_simulation_that_stops_with_an_error_fails_despite_its_count(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="vvp exited with 1"):
        sequencer.run_test(tmp_path, "bench", sequencer.DESIGN, CASES / "sequencer_fatal_tb.sv", "failures")


def test_missing_testbench_is_named(tmp_path):
    with pytest.raises(sequencer.SequencerError, match="nosuch_tb.sv: missing"):
        sequencer.run_test(tmp_path, "bench", sequencer.DESIGN, tmp_path / "nosuch_tb.sv", "failures")


def test_command_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert sequencer.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR" in captured.err


def test_command_prints_no_count_when_one_test_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setitem(sequencer.TESTS, "reset", (CASES / "sequencer_syntax_error_tb.sv", "unknown_outputs"))
    assert sequencer.main([]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "sequencer_syntax_error_tb.sv" in captured.err
