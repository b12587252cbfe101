"""Trim command tests."""

import csv
import os
import pathlib
import shlex
import subprocess
import sys

import pytest

from gistral.trim import WINDOW_NA, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "trim_cli"
GOOD = CASES / "good.csv"


def run(*arguments):
    """Run the command as the tester does, and return the finished process."""
    command = [sys.executable, "-m", "gistral.trim", *(str(argument) for argument in arguments)]
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    print(f"$ {shlex.join(command[1:])}")
    done = subprocess.run(command, capture_output=True, text=True, env=environment, timeout=120)
    print(done.stdout + done.stderr + f"exit {done.returncode}")
    return done


def measured(path):
    """The parts of an input file in order, each with its current in nA."""
    with open(path, newline="", encoding="utf-8-sig") as handle:
        return [(row["part"].strip(), float(row["current_na"])) for row in csv.DictReader(handle)]


def misses(stdout):
    """The parts that the command lists as outside the window."""
    lines = stdout.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == ["part"])
    return [line.split()[0] for line in lines[start + 1:-1]]


# Check the good file
def test_good_file_gives_the_routine_codes(tmp_path):
    out = tmp_path / "codes.csv"
    done = run(GOOD, out)
    assert done.returncode == 0

    with open(out, newline="") as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["part", "code", "predicted_na", "inside"]
    parts = measured(GOOD)
    assert len(rows) == len(parts) + 1
    for (part, current), row in zip(parts, rows[1:]):
        result = trim(current)
        print(f"{part} {current} nA: command {row[1:]}, routine {result}")
        assert row == [part, str(result.code), f"{result.predicted_na:.2f}", str(result.inside).lower()]


def test_misses_are_listed_with_their_count(tmp_path):
    done = run(GOOD, tmp_path / "codes.csv")
    assert done.returncode == 0

    parts = measured(GOOD)
    expected = [part for part, current in parts if not trim(current).inside]
    listed = misses(done.stdout)
    print(f"listed {listed}, routine misses {expected}")
    assert listed == expected

    # Check the two currents just beyond what any code can centre
    lines = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()[1:-1]}
    for current in (187.5, 320.5):
        part = next(part for part, value in parts if value == current)
        result = trim(current)
        assert lines[part] == [f"{current:.2f}", str(result.code), f"{result.predicted_na:.2f}"]

    low, high = WINDOW_NA
    assert done.stdout.splitlines()[-1] == f"2 of {len(parts)} parts land outside {low:g} to {high:g} nA"


def test_count_is_printed_when_every_part_lands(tmp_path):
    source = tmp_path / "inside.csv"
    source.write_text("part,current_na\nW03-D001,250.0\nW03-D010,252.4\n")
    done = run(source, tmp_path / "codes.csv")
    assert done.returncode == 0
    low, high = WINDOW_NA
    assert done.stdout.splitlines()[-1] == f"0 of 2 parts land outside {low:g} to {high:g} nA"


def test_bom_crlf_and_padding_are_accepted(tmp_path):
    reference = tmp_path / "reference.csv"
    assert run(GOOD, reference).returncode == 0

    # Write the good file as a spreadsheet export would
    lines = GOOD.read_text().splitlines()
    padded = [" , ".join(f" {field}" for field in line.split(",")) for line in lines]
    source = tmp_path / "exported.csv"
    source.write_bytes(("\ufeff" + "\r\n".join(padded) + "\r\n\r\n").encode("utf-8"))
    print(f"first line {source.read_bytes()[:40]!r}")

    out = tmp_path / "codes.csv"
    assert run(source, out).returncode == 0
    assert out.read_bytes() == reference.read_bytes()


# Check garbled input
@pytest.mark.parametrize("name, line, words", [
    ("empty", None, "empty"),
    ("header_only", None, "no parts"),
    ("missing_part_column", 1, "no part column"),
    ("missing_current_column", 1, "no current_na column"),
    ("too_few_fields", 3, "1 field"),
    ("too_many_fields", 4, "3 fields"),
    ("empty_part", 3, "part name is empty"),
    ("non_numeric_current", 3, "'abc' is not a number"),
    ("current_with_unit", 4, "'250nA' is not a number"),
    ("empty_current", 3, "no current given"),
    ("nan_current", 3, "finite"),
    ("inf_current", 4, "finite"),
    ("negative_current", 3, "positive"),
    ("zero_current", 3, "positive"),
    ("current_in_microamps", 3, "unit slip"),
    ("repeated_part", 5, "repeats line 3"),
    ("broken_quotes", 3, "not valid CSV"),
    ("not_utf8", 4, "not UTF-8"),
])
def test_garbled_file_is_refused(tmp_path, name, line, words):
    source = CASES / f"{name}.csv"
    out = tmp_path / "codes.csv"
    done = run(source, out)
    assert done.returncode == 2
    place = f"{source}, line {line}:" if line else f"{source}:"
    assert place in done.stderr
    assert words in done.stderr
    assert f"nothing was written to {out}" in done.stderr
    assert done.stdout == ""
    assert list(tmp_path.iterdir()) == []


def test_every_fault_is_named(tmp_path):
    source = CASES / "several_faults.csv"
    done = run(source, tmp_path / "codes.csv")
    assert done.returncode == 2
    for line, words in [(3, "'abc'"), (4, "part name is empty"), (6, "unit slip"), (7, "repeats line 2")]:
        assert f"{source}, line {line}: " in done.stderr and words in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_existing_output_is_left_alone(tmp_path):
    out = tmp_path / "codes.csv"
    earlier = b"part,code,predicted_na,inside\r\nW01-D001,16,250.00,true\r\n"
    out.write_bytes(earlier)
    done = run(CASES / "repeated_part.csv", out)
    assert done.returncode == 2
    assert out.read_bytes() == earlier
    assert list(tmp_path.iterdir()) == [out]


# Check the arguments
def test_input_is_never_the_output(tmp_path):
    source = tmp_path / "parts.csv"
    source.write_bytes(GOOD.read_bytes())
    for out in (source, tmp_path / "." / "parts.csv"):
        done = run(source, out)
        assert done.returncode == 2 and "same file" in done.stderr
        assert source.read_bytes() == GOOD.read_bytes()
    assert list(tmp_path.iterdir()) == [source]


@pytest.mark.parametrize("count", [0, 1, 3])
def test_wrong_argument_count_prints_the_usage(tmp_path, count):
    arguments = [GOOD, tmp_path / "codes.csv", tmp_path / "more.csv"][:count]
    done = run(*arguments)
    assert done.returncode == 2
    assert "usage: gistral-trim IN.csv OUT.csv" in done.stderr
    assert list(tmp_path.iterdir()) == []


# Check a failed write
def test_unwritable_output_leaves_no_file(tmp_path):
    folder = tmp_path / "codes.csv"
    folder.mkdir()
    done = run(GOOD, folder)
    assert done.returncode == 1
    assert f"nothing was written to {folder}" in done.stderr
    assert list(tmp_path.iterdir()) == [folder] and list(folder.iterdir()) == []

    done = run(GOOD, tmp_path / "missing" / "codes.csv")
    assert done.returncode == 1 and "cannot write" in done.stderr


def test_console_script_names_the_command():
    import importlib
    import tomllib

    scripts = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["scripts"]
    module, function = scripts["gistral-trim"].split(":")
    print(f"gistral-trim runs {module}.{function}")
    assert callable(getattr(importlib.import_module(module), function))
