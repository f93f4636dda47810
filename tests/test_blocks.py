import pytest

from cahdel import blocks, model


# MIN_COARSE

def test_min_coarse_by_hand():
    # Slow end: 1400 ps at code 0. Fast end: 1040 + 40c ps at fine 8.
    slow = model.uniform_tables(60.0, 90.0, 1400.0)
    fast = model.uniform_tables(40.0, 80.0, 1000.0)

    # 800 MHz: one period cannot hold at the slow end, and the fast end reaches 1250 ps at
    # code 6, so 7 passes that transition over. 500 MHz needs no room.
    assert blocks.min_coarse(slow, fast, 800.0, 800.0) == 7
    assert blocks.min_coarse(slow, fast, 500.0, 500.0) == 0

    # 700 to 800 MHz: just short of 1400 ps the fast end reaches it at code 9, so 10.
    assert blocks.min_coarse(slow, fast, 700.0, 800.0) == 10
    assert blocks.min_coarse(slow, fast, 500.0, 600.0) == 0

    # the ends swapped give the fast end's 1000 ps at code 0, under every period here
    assert blocks.min_coarse(fast, slow, 700.0, 800.0) == 0


def test_min_coarse_worst_at_either_place_in_the_band():
    # 780 to 800 MHz: worst at its long end (1282 ps, reached at code 7, so 8). 700 to 800 MHz:
    # worst inside, just short of 1400 ps, above both of its ends (0 and 7).
    slow = model.uniform_tables(60.0, 90.0, 1400.0)
    fast = model.uniform_tables(40.0, 80.0, 1000.0)
    ends = [blocks.min_coarse(slow, fast, mhz, mhz) for mhz in (700.0, 780.0, 800.0)]
    assert ends == [0, 8, 7]
    assert blocks.min_coarse(slow, fast, 780.0, 800.0) == 8
    assert blocks.min_coarse(slow, fast, 700.0, 800.0) == 10


def test_min_coarse_refuses_a_bad_band():
    tables = model.uniform_tables(60.0, 90.0, 1400.0)
    for low, high in ((800.0, 700.0), (0.0, 800.0)):
        with pytest.raises(model.ModelError):
            blocks.min_coarse(tables, tables, low, high)
    with pytest.raises(model.ModelError):
        blocks.min_coarse(model.uniform_tables(60.0, 90.0, 9000.0), model.uniform_tables(10.0, 15.0, 0.0),
                          800.0, 800.0)


def test_bands_take_the_worst_process_and_merge_equal_neighbours():
    slow, fast = model.uniform_tables(40.0, 60.0, 1450.0), model.uniform_tables(30.0, 45.0, 1100.0)
    other = (model.uniform_tables(40.0, 60.0, 900.0), model.uniform_tables(30.0, 45.0, 700.0))
    bands = ((500.0, 600.0), (600.0, 700.0), (700.0, 800.0))
    alone = [blocks.min_coarse(slow, fast, low, high) for low, high in bands]
    assert blocks.min_coarse_bands([(slow, fast), other], bands) == blocks.min_coarse_bands([other, (slow, fast)], bands)
    merged = blocks.min_coarse_bands([(slow, fast), other], bands)
    assert [code for _, _, code in merged] == [code for index, code in enumerate(alone)
                                               if index == 0 or code != alone[index - 1]]
    assert merged[0][0] == 500.0 and merged[-1][1] == 800.0


def test_ends_take_the_slowest_code_0_and_the_fastest_reach_at_each_code():
    # The slowest code-0 delay (1400 ps) is at one end, the fastest reach (1040 + 40c) at another,
    # so no single pair of the three gives the code that all three need.
    slow = model.uniform_tables(60.0, 90.0, 1400.0)
    fast = model.uniform_tables(40.0, 80.0, 1000.0)
    middle = model.uniform_tables(50.0, 80.0, 1100.0)
    assert blocks.min_coarse_ends([slow, fast], 800.0, 800.0) == blocks.min_coarse(slow, fast, 800.0, 800.0) == 7
    for order in ([slow, middle, fast], [fast, middle, slow], [middle, fast, slow]):
        assert blocks.min_coarse_ends(order, 800.0, 800.0) == 7
    # Without the fast end: 1140 + 50c reaches 1250 ps at code 3, so 4.
    assert blocks.min_coarse_ends([middle, slow], 800.0, 800.0) == 4
    assert blocks.min_coarse_ends([slow], 500.0, 500.0) == 0
    with pytest.raises(model.ModelError):
        blocks.min_coarse_ends([], 800.0, 800.0)


def test_written_table_is_the_one_the_drift_ends_give():
    from cahdel import drift

    ends = [list(drift.read_ends(drift.ends_path(process)).values()) for process in ("tt", "ss", "ff")]
    assert blocks.min_coarse_bands(ends) == [(float(low), float(high), code)
                                             for low, high, code in blocks.MIN_COARSE_BANDS]


def test_written_min_coarse_by_frequency():
    assert blocks.written_min_coarse(500.0) == 0
    assert blocks.written_min_coarse(800.0) == 2
    assert blocks.written_min_coarse(525.0) == 0
    assert blocks.written_min_coarse(525.01) == 5
    assert blocks.written_min_coarse(550.0) == 5
    assert blocks.written_min_coarse(550.01) == 4
    assert blocks.written_min_coarse(625.0) == 3
    assert blocks.written_min_coarse(625.01) == 2
    assert blocks.written_min_coarse(675.01) == 4
    assert blocks.written_min_coarse(775.0) == 3
    assert blocks.written_min_coarse(775.01) == 2
    for outside in (499.0, 801.0, float("nan")):
        with pytest.raises(model.ModelError):
            blocks.written_min_coarse(outside)
