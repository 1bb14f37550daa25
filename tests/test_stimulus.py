import numpy as np

from benches import make_stimulus


def test_pattern_set_counts():
    # the pattern table of the architecture: counts 0, 1, 1, 32, 63, 64 and 0
    assert make_stimulus.pattern_counts() == [0, 1, 1, 32, 63, 64, 0]


def test_first_count_uses_every_group():
    weights = make_stimulus.first_weights()
    assert sum(weights) == 27
    assert weights[0] == 1 and weights[63] == 0


def test_random_counts_follow_weights_and_inputs():
    weights, inputs, counts = make_stimulus.random_set()
    assert counts == [int(np.sum(weights & row)) for row in inputs]
    assert len(set(counts)) > 3


def test_pattern_parameters_select_the_rows():
    text = make_stimulus.pattern_rows()
    assert ".param weight0={(pattern==0)+(pattern==1)+(pattern==3)+(pattern==4)+(pattern==5)}" in text
    assert ".param weight63={(pattern==0)+(pattern==2)+(pattern==5)}" in text
    assert "driven5={(pattern==1)+(pattern==2)+(pattern==3)+(pattern==4)+(pattern==5)+(pattern==6)}" in text


def test_committed_stimulus_is_current():
    for name, text in (("pattern_rows.inc", make_stimulus.pattern_rows()), ("random_rows.inc", make_stimulus.random_rows()),
                       ("hold_rows.inc", make_stimulus.hold_rows())):
        assert (make_stimulus.HERE / name).read_text() == text


def test_committed_expected_codes_are_current():
    _, _, counts = make_stimulus.random_set()
    assert (make_stimulus.HERE / "random_expected.txt").read_text().split() == [str(count) for count in counts]
