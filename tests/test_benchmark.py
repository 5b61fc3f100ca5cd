import pytest

from vicorner import benchmark, bisection


def test_measured_tables_sort_rows_by_clock_slew_and_convert_to_ps():
    tables = {"cell": {"constraints": {"D|CLK|rise|setup|1": {"rows": {
        "1.5": {"index_2": [0.01, 1.5], "values": [0.3, 0.4]},
        "0.01": {"index_2": [0.01, 1.5], "values": [0.1, 0.2]},
    }}}}}
    assert benchmark.measured_tables(tables) == [[[100.0, 200.0], [300.0, 400.0]]]


def runs(boundary, half_width, doublings, seed=None, window=bisection.SEED_WINDOW_PS):
    return bisection.bisect(lambda value, half: value >= boundary, half_width_ps=half_width, doublings=doublings,
                            seed_ps=seed, window_ps=window).runs


def test_replay_counts_the_runs_of_each_seeding():
    rows = benchmark.replay([[[100.0, 130.0], [110.0, 141.0]]])
    assert [row["values"] for row in rows] == [4, 4]

    # the row seeding bisects the first value of each row from [-3 ns, +3 ns]
    assert rows[0]["runs"] == (runs(100.0, 3000.0, 2) + runs(130.0, 3000.0, 2, 100.0)
                               + runs(110.0, 3000.0, 2) + runs(141.0, 3000.0, 2, 110.0))

    # the table seeding predicts 110 + 130 - 100 = 140 ps for the last value, which its 4 ps window holds
    assert runs(141.0, 1000.0, 3, 140.0, bisection.PLANE_WINDOW_PS) == 2 + bisection.steps_for(8.0)
    assert rows[1]["runs"] == (runs(100.0, 1000.0, 3) + runs(130.0, 1000.0, 3, 100.0, bisection.ROW_WINDOW_PS)
                               + runs(110.0, 1000.0, 3, 100.0, bisection.COLUMN_WINDOW_PS)
                               + 2 + bisection.steps_for(8.0))
    assert rows[1]["runs_per_value"] == rows[1]["runs"] / 4


def test_replay_of_a_value_past_every_bracket_raises():
    with pytest.raises(bisection.NotBracketed):
        benchmark.replay([[[9000.0]]])
