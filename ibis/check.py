import difflib
import math
import re
import sys
from pathlib import Path

KINDS = ("pulldown", "pullup", "gnd clamp", "power clamp", "rising waveform", "falling waveform")
DRIVER_TYPES = {"output", "3-state", "i/o"}
INPUT_TYPES = {"input"}
SUFFIXES = {"T": 1e12, "G": 1e9, "M": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
TOP_LEVEL = {"ibis ver", "comment char", "file name", "file rev", "date", "source", "notes", "disclaimer",
             "copyright", "component", "model selector", "submodel", "external circuit", "test data", "test load",
             "define package model", "interconnect model set", "end"}
KEYWORD = re.compile(r"^\s*\[([^\]]+)\]\s*(.*)$")
RUN_MARK = "| Run:"


class TableError(ValueError):
    pass


def ibis_number(token):
    """A number as IBIS writes it, with an optional scale letter and unit; None for NA."""
    if token.upper() == "NA":
        return None
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([TGMkmunpf]?)[A-Za-z]*", token)
    if not match:
        raise TableError(f"{token!r} is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not math.isfinite(value):
        raise TableError(f"{token!r} is not finite")
    return value


def read_models(text):
    """The models of an IBIS file: for each, its Model_type and the rows of each table keyword."""
    models, current, table = {}, None, None
    for raw in text.splitlines():
        line = raw.split("|", 1)[0].strip()
        if not line:
            continue
        keyword = KEYWORD.match(line)
        if keyword:
            name = keyword.group(1).strip().lower()
            table = None
            if name == "model":
                model_name = keyword.group(2).split()[0] if keyword.group(2).split() else ""
                if not model_name or model_name in models:
                    raise TableError(f"a [Model] has no name or a repeated one ({model_name!r})")
                current = models[model_name] = {"type": None, "tables": {}}
            elif name in KINDS and current is not None:
                table = current["tables"].setdefault(name, [])
            elif name in TOP_LEVEL:
                current = None
            continue
        if current is None:
            continue
        if line.lower().startswith("model_type"):
            current["type"] = line.split()[1].lower() if len(line.split()) > 1 else None
        elif table is not None and "=" not in line:
            table.append(line.split())
    return models


def complete(rows):
    """A table is complete when every row holds an axis value and typical, minimum and maximum columns,
    the typical column holds no NA, and neither the minimum nor the maximum column is NA throughout."""
    if not rows:
        return False
    try:
        values = [[ibis_number(token) for token in row] for row in rows]
    except TableError:
        return False
    if any(len(row) != 4 or row[0] is None or row[1] is None for row in values):
        return False
    return all(any(row[column] is not None for row in values) for column in (2, 3))


def count_complete(models):
    """Table kinds that are complete in every model holding them. A driver without one of the six kinds,
    an input without a clamp, or a file without a driver model fails."""
    drivers = [name for name, model in models.items() if model["type"] in DRIVER_TYPES]
    if not drivers:
        raise TableError("the file holds no driver model")
    for name, model in models.items():
        needed = KINDS if model["type"] in DRIVER_TYPES else KINDS[2:4] if model["type"] in INPUT_TYPES else ()
        missing = [kind for kind in needed if kind not in model["tables"]]
        if missing:
            raise TableError(f"model {name} has no {', '.join(missing)} table")
    return sum(all(complete(model["tables"][kind]) for model in models.values() if kind in model["tables"])
               for kind in KINDS)


def figures(path):
    """models_loaded from pyibis-ami's parser and complete_tables from the file's own table text."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    try:
        from pyibisami.ibis.file import IBISModel
    except ImportError as error:
        raise TableError(f"pyibis-ami can't be imported: {error}") from None
    loaded = IBISModel(str(path)).model_dict["models"]
    models = read_models(path.read_text())
    if set(loaded) != set(models):
        raise TableError(f"pyibis-ami loaded models {sorted(loaded)}, and the file defines {sorted(models)}")
    return {"models_loaded": len(loaded), "complete_tables": count_complete(models)}


# COMPARISON WITH THE COMMITTED FILE

def value_lines(text):
    """Every line of an IBIS file but blank lines and the run's, as its line number and a tuple of its
    words, each word that reads as a number replaced by its value at the digits that it is printed with."""
    def word(token):
        try:
            value = ibis_number(token)
        except TableError:
            return token
        return token.upper() if value is None else value

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.strip() and not line.startswith(RUN_MARK):
            lines.append((number, tuple(word(token) for token in re.split(r"[\s/]+", line.strip()))))
    return lines


def differing_values(written, committed):
    """Words and numbers of the IBIS text WRITTEN that differ from those of COMMITTED, and a note on the
    first differing line of COMMITTED (None when they agree)."""
    ours, theirs = value_lines(written), value_lines(committed)
    matcher = difflib.SequenceMatcher(None, [words for _, words in ours], [words for _, words in theirs],
                                      autojunk=False)
    count, note = 0, None
    for tag, start, end, other_start, other_end in matcher.get_opcodes():
        if tag == "equal":
            continue
        mine, other = ours[start:end], theirs[other_start:other_end]
        if len(mine) == len(other):
            count += sum(sum(a != b for a, b in zip(x, y)) + abs(len(x) - len(y))
                         for (_, x), (_, y) in zip(mine, other))
        else:
            count += sum(len(words) for _, words in mine + other)
        if note is None:
            where = f"line {other[0][0]} of the committed file" if other else "the end of the committed file"
            written_line = " ".join(str(word) for word in mine[0][1]) if mine else "nothing"
            note = f"{where} differs from the written file, which has: {written_line}"
    return count, note


def compare_committed(path, committed):
    """How many values of the written file PATH differ from the committed file, which must exist and load
    as the written one does, and a note on the first difference."""
    committed = Path(committed)
    if not committed.is_file():
        raise TableError(f"there is no committed file {committed}")
    try:
        figures(committed)
    except ValueError as error:
        raise TableError(f"the committed file {committed} does not load: {error}") from None
    return differing_values(Path(path).read_text(), committed.read_text())


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m ibis.check FILE", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except ValueError as error:
        print(f"ibis check failed: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
