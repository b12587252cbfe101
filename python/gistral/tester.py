"""Gistral trim command for the tester."""

import contextlib
import csv
import io
import os
import pathlib
import re
import sys
import tempfile

from gistral.trim import WINDOW_NA, checked_current, trim

PROGRAM = "gistral-trim"
USAGE = f"""usage: {PROGRAM} IN.csv OUT.csv
   or: python -m gistral.trim IN.csv OUT.csv

IN.csv has a header row with the columns part and current_na, and one row per
part. current_na is the mean output current in nA at code 16, 1.8 V and 27 C,
measured with the four outputs tied together and divided by four. OUT.csv gets
the columns part, code, predicted_na and inside, in the same order of parts."""

INPUT_COLUMNS = ("part", "current_na")
OUTPUT_COLUMNS = ("part", "code", "predicted_na", "inside")
WRITE_FAILED = 1
BAD_INPUT = 2
FAULTS_SHOWN = 20

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?", re.ASCII)
NOT_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


class InputError(Exception):
    """Faults found in an input file, each as (line, message), with line None for the file as a whole."""

    def __init__(self, faults):
        super().__init__(faults)
        self.faults = faults


def read_rows(path):
    """The file's rows as (line, fields), blank lines left out."""
    data = path.read_bytes()

    # Decode, with the line of any byte that is not UTF-8
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise InputError([(line, "the file is not UTF-8 text (save it as UTF-8 CSV)")]) from None

    # Split into fields
    reader = csv.reader(io.StringIO(text, newline=""), strict=True)
    rows = []
    try:
        for fields in reader:
            if len(fields) <= 1 and not "".join(fields).strip():
                continue
            rows.append((reader.line_num, fields))
    except csv.Error as error:
        raise InputError([(reader.line_num, f"the line is not valid CSV ({error})")]) from None
    return rows


def parsed_current(text):
    """The current in a field as a float in nA, or ValueError saying what is wrong with it."""
    text = text.strip()
    if not text:
        return checked_current(None)

    # Take a plain number only, since float() also reads forms such as 2_50 and other scripts' digits
    if NUMBER.fullmatch(text) or NOT_FINITE.fullmatch(text):
        return checked_current(float(text))
    raise ValueError(f"current {text!r} is not a number of nA (give the number alone, such as 250.3)")


def read_parts(path):
    """The parts in input order as (part, current_na), or InputError listing every fault in the file."""
    rows = read_rows(path)
    if not rows:
        raise InputError([(None, "the file is empty (a header row and one row per part are needed)")])

    # Find the columns
    header_line, header = rows[0]
    names = [name.strip() for name in header]
    missing = [name for name in INPUT_COLUMNS if name not in names]
    if missing:
        found = ", ".join(name or "(blank)" for name in names)
        raise InputError([(header_line, f"the header has no {' or '.join(missing)} column (it has {found})")])
    repeated = [name for name in INPUT_COLUMNS if names.count(name) > 1]
    if repeated:
        raise InputError([(header_line, f"the header has more than one {' and '.join(repeated)} column")])
    if len(rows) == 1:
        raise InputError([(None, "the file has a header but no parts")])
    part_column = names.index("part")
    current_column = names.index("current_na")

    # Check every row before any result is made
    parts = []
    faults = []
    first_line = {}
    for line, fields in rows[1:]:
        if len(fields) != len(names):
            noun = "field" if len(fields) == 1 else "fields"
            faults.append((line, f"the row has {len(fields)} {noun} but the header has {len(names)}"))
            continue
        part = fields[part_column].strip()
        if not part:
            faults.append((line, "the part name is empty"))
            continue
        if part in first_line:
            faults.append((line, f"part {part} repeats line {first_line[part]}"))
            continue
        first_line[part] = line
        try:
            current = parsed_current(fields[current_column])
        except ValueError as error:
            faults.append((line, f"part {part}: {error}"))
            continue
        parts.append((part, current))
    if faults:
        raise InputError(faults)
    return parts


def current_umask():
    """The process's file mode creation mask."""
    mask = os.umask(0)
    os.umask(mask)
    return mask


def write_results(path, results):
    """Write the results to path through a temporary file, so that path only ever holds a whole result."""
    handle = tempfile.NamedTemporaryFile("w", encoding="utf-8", newline="", dir=path.parent,
                                         prefix=f".{path.name}.", suffix=".tmp", delete=False)
    try:
        with handle:
            writer = csv.writer(handle, lineterminator="\n")
            writer.writerow(OUTPUT_COLUMNS)
            for part, _, result in results:
                writer.writerow([part, result.code, f"{result.predicted_na:.2f}", str(result.inside).lower()])
            handle.flush()
            os.fsync(handle.fileno())

        # Give the file the usual mode, because a temporary file is made readable by its owner alone
        os.chmod(handle.name, 0o666 & ~current_umask())
        os.replace(handle.name, path)
    except BaseException:
        with contextlib.suppress(OSError):
            os.unlink(handle.name)
        raise


def same_file(first, second):
    """Whether two paths name the same file."""
    try:
        return os.path.samefile(first, second)
    except OSError:
        return os.path.realpath(first) == os.path.realpath(second)


def report_misses(results):
    """Print the parts whose predicted current lies outside the window, and their count."""
    low, high = WINDOW_NA
    misses = [(part, current, result) for part, current, result in results if not result.inside]
    if misses:
        width = max(len("part"), *(len(part) for part, _, _ in misses))
        print(f"{'part':<{width}}  {'current_na':>10}  {'code':>4}  {'predicted_na':>12}")
        for part, current, result in misses:
            print(f"{part:<{width}}  {current:>10.2f}  {result.code:>4}  {result.predicted_na:>12.2f}")
    verb = "lands" if len(misses) == 1 else "land"
    print(f"{len(misses)} of {len(results)} parts {verb} outside {low:g} to {high:g} nA")


def fail(messages, target):
    """Print the messages and say that nothing was written."""
    for message in messages:
        print(f"{PROGRAM}: {message}", file=sys.stderr)
    print(f"{PROGRAM}: nothing was written to {target}", file=sys.stderr)


def main(argv=None):
    """Run the command, and return its exit status (0 done, 1 OUT not written, 2 bad arguments or input)."""
    arguments = sys.argv[1:] if argv is None else list(argv)
    if arguments in (["-h"], ["--help"]):
        print(USAGE)
        return 0
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return BAD_INPUT
    source, target = (pathlib.Path(argument) for argument in arguments)

    # Refuse to write over the input
    if same_file(source, target):
        fail([f"{source} and {target} are the same file, so the input would be lost"], target)
        return BAD_INPUT

    # Read and check the whole input
    try:
        parts = read_parts(source)
    except OSError as error:
        fail([f"cannot read {source} ({error.strerror or error})"], target)
        return BAD_INPUT
    except InputError as error:
        messages = [f"{source}: {message}" if line is None else f"{source}, line {line}: {message}"
                    for line, message in error.faults[:FAULTS_SHOWN]]
        if len(error.faults) > FAULTS_SHOWN:
            messages.append(f"{source}: {len(error.faults) - FAULTS_SHOWN} more faults not shown")
        fail(messages, target)
        return BAD_INPUT

    # Trim and write
    results = [(part, current, trim(current)) for part, current in parts]
    try:
        write_results(target, results)
    except OSError as error:
        fail([f"cannot write {target} ({error.strerror or error})"], target)
        return WRITE_FAILED

    print(f"Wrote {len(results)} parts to {target}")
    report_misses(results)
    return 0
