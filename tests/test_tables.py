import re

import pytest

from cahdel import model, tables

VDD = 1.8


# SOURCES

def levels(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    values = re.search(r"pwl\((.*)\)", line).group(1).split()
    return [float(value) for value in values[1::2]]


def test_fine_sources_follow_the_thermometer_code():
    text = tables.fine_sources(VDD, (16, 0, 8, 9))
    # code 16 has no section on, code 0 all, code 8 four of each stage, code 9 four of stage A
    assert levels(text, "vqfa0") == [0.0, 0.0, VDD, VDD, VDD, VDD, VDD]
    assert levels(text, "vqfa3")[-1] == VDD and levels(text, "vqfb3")[-1] == 0.0
    assert levels(text, "vqfb3")[-2] == VDD and levels(text, "vqfa4")[-2] == 0.0
    changes = re.search(r"vqfa0 \S+ 0 pwl\(0 0 (\S+)p", text).group(1)
    assert float(changes) == pytest.approx(200.0 + 8.25 * 1250.0)


def test_fine_sources_refuse_a_bad_code():
    for codes in ((), (8, 17), (-1,)):
        with pytest.raises(model.ModelError):
            tables.fine_sources(VDD, codes)
