import re

from velkick import model_bench, model_fit


def test_pulse_runs_send_every_ordered_pair_once():
    pairs = []
    for symbols in model_bench.pulse_runs():
        assert symbols[0] == "00"  # the reset symbol goes first
        measured = symbols[model_bench.LEAD:]
        before = symbols[model_bench.LEAD - 1:-1]
        pairs += list(zip(measured, before))
    assert len(pairs) == 16
    assert len(set(pairs)) == 16


def test_bit_source_presents_each_bit_mid_high_of_the_pulse_before():
    line = model_bench.bit_source("VB0", [0, 0, 1, 1, 0])
    points = re.findall(r"([\d.]+)n ([^ )]+)", line)
    # pulse k rises at 1 + 4k ns, so its bit changes at 4k - 2 ns
    assert points == [("6", "0"), ("6.0625", "{vdd}"), ("14", "{vdd}"), ("14.0625", "0")]
    assert line.startswith("VB0 b0s 0 PWL(0 0 ")


def test_tuning_points_leave_out_the_check_point():
    assert all(abs(vc - model_fit.CHECK_VC) > model_fit.POINT_TOLERANCE
               for vc, _ in model_bench.TUNING_POINTS)
    assert len(model_bench.TUNING_POINTS) > len(model_fit.FREE)


def test_tuning_deck_names_each_record():
    deck = model_bench.tuning_deck("BODY", [(0.1, 0.6), (1.1, 0.6)], [3, 7])
    assert "alterparam vcset = 0.1" in deck and "alterparam vcset = 1.1" in deck
    assert "wrdata tune_3.txt" in deck and "wrdata tune_7.txt" in deck
    assert deck.count("tran 2p 9.5n 0 5p") == 2
