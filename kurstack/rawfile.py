from pathlib import Path

import numpy as np

from .design import DesignError


def read_raw(path):
    """The vectors of an ASCII raw file that ngspice's `write` made of one real plot (an operating
    point, a sweep or a noise run), by name in the file's order, each an array over the points."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"raw file not found: {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "Variables:")
        fields = {}
        for line in lines[:start]:
            key, _, value = line.partition(":")
            fields[key.strip()] = value.strip()
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
    except StopIteration as error:
        raise DesignError(f"{path}: not an ASCII raw file (no list of variables)") from error
    except (KeyError, ValueError) as error:
        raise DesignError(f"{path}: not an ASCII raw file ({error})") from error
    if "real" not in flags:
        raise DesignError(f"{path}: a {fields['Flags']} plot is not read, only real ones")

    names = []
    for index, line in enumerate(lines[start + 1:start + 1 + count]):
        words = line.split()
        if len(words) < 2 or words[0] != str(index):
            raise DesignError(f"{path}: variable {index} is garbled: {line!r}")
        names.append(words[1])
    marker = lines[start + 1 + count].strip() if start + 1 + count < len(lines) else ""
    if marker == "Binary:":
        raise DesignError(f"{path}: a binary raw file, so the deck must `set filetype=ascii` before it writes")
    if len(names) != count or marker != "Values:":
        raise DesignError(f"{path}: no values after the {count} variables")

    # each point is its index, then one value of every vector
    words = " ".join(lines[start + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise DesignError(f"{path}: {len(words)} numbers, where {points} points of {count} vectors "
                          f"need {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(table[point, 0] != str(point) for point in range(points)):
        raise DesignError(f"{path}: the points are not numbered in order")
    try:
        data = table[:, 1:].astype(float)
    except ValueError as error:
        raise DesignError(f"{path}: {error}") from error
    return {name: data[:, index] for index, name in enumerate(names)}
