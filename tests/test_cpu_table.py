import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import cpu_table  # noqa: E402

LOG = """SIGNOFF PASS
== signoff/pending
== ngspice analysis CPU time per bench run (s)
begam/comparator/slow 60.0
begam/comparator/slow_temp_0_sample_1 30.0
begam/model_agreement/blocks-0123/int1_step 120.0
begam/model_agreement/blocks-0123/int1_noise no transient time printed
begam/model_agreement/tt_level_0.0/transistors 300.0
begam/model_agreement/tt_level_0.5/transistors 330.0
begam_adder/adder_alone/tt 6.0
"""


def test_known_table():
    runs = cpu_table.parse(LOG)
    assert len(runs) == 7
    text, total, worst = cpu_table.table(runs)
    assert total == pytest.approx(846 / 60)
    assert worst == (("begam", "model_agreement", "tt_level_0.5"), 330.0)
    lines = text.splitlines()
    assert lines[2] == "| model_agreement | 3 | 120 to 330 | 330 | 12.5 |"
    assert lines[3] == "| comparator | 2 | 30 to 60 | 60 | 1.5 |"
    assert lines[4] == "| begam_adder: adder_alone | 1 | 6 | 6 | 0.1 |"
    assert lines[5] == "| total | | | | 14.1 |"


def test_a_log_without_the_list_fails():
    with pytest.raises(ValueError):
        cpu_table.parse("SIGNOFF PASS\n")


def test_an_unparsed_first_line_fails():
    with pytest.raises(ValueError):
        cpu_table.parse(cpu_table.HEADING + "\nbegam comparator 60\n")
