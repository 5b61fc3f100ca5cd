import pytest

from vicorner.statistics import headers


class Refused(RuntimeError):
    pass


def written(tmp_path, text):
    path = tmp_path / "file.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("text, lines", [("a\nb\n", ["a", "b"]), ("a\r\nb\r\n", ["a", "b"]), ("\n", [""])])
def test_a_file_that_ends_its_last_line_is_read(tmp_path, text, lines):
    assert headers.whole_lines(written(tmp_path, text), Refused) == lines


@pytest.mark.parametrize("text, message", [
    ("199,175.00\n199,17", "file.csv:2: the last line has no newline, so the file is cut short"),
    ("a", "file.csv:1: the last line has no newline"),
    ("", "file.csv: the file is empty"),
])
def test_a_file_cut_short_is_refused_naming_the_line(tmp_path, text, message):
    with pytest.raises(Refused, match=message):
        headers.whole_lines(written(tmp_path, text), Refused)


def test_a_file_that_cannot_be_read_is_refused(tmp_path):
    with pytest.raises(Refused, match="cannot be read"):
        headers.whole_lines(tmp_path, Refused)


def test_the_header_fields_are_the_named_keys_of_the_leading_lines():
    lines = ["# written by a test", "# seed: 7", "# other: kept out", "#population:  2000 ", "index,value", "# seed: 8"]
    assert headers.fields("f", lines, "#", ("seed", "population"), Refused) == ({"seed": "7", "population": "2000"}, 4)
    assert headers.fields("f", lines[:4], "#", ("seed",), Refused) == ({"seed": "7"}, 4)


@pytest.mark.parametrize("lines, message", [
    (["# seed: 7", "# seed: 8"], "f: 'seed' is given twice"),
    (["# population: 2000"], "f: the header has no 'seed', so no search wrote it"),
    (["index", "# seed: 7"], "f: the header has no 'seed'"),
])
def test_a_key_given_twice_or_not_at_all_is_refused(lines, message):
    with pytest.raises(Refused, match=message):
        headers.fields("f", lines, "#", ("seed",), Refused, ", so no search wrote it")


@pytest.mark.parametrize("text, decimals, fixed", [
    ("175.00", 2, True), ("-14.00", 2, True), ("0.25", 2, True), ("17", 2, False), ("175.0", 2, False),
    ("175.000", 2, False), ("1.75e2", 2, False), (" 175.00", 2, False), ("175.00 ", 2, False), ("", 2, False),
    ("+1.00", 2, False),
])
def test_a_value_is_fixed_when_it_has_exactly_its_decimals(text, decimals, fixed):
    assert headers.fixed(text, decimals) is fixed


@pytest.mark.parametrize("value, kind, message", [("many", int, "n 'many' is not a whole number"),
                                                  ("inf", float, "n 'inf' is not a finite number"),
                                                  ("1.5", int, "n '1.5' is not a whole number")])
def test_a_header_number_is_refused_naming_the_key(value, kind, message):
    with pytest.raises(Refused, match=f"f: {message}"):
        headers.number("f", {"n": value}, "n", kind, Refused)
