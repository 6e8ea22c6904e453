# ----------------------------------------------------------------------------
# wrdata.py   waveform files written by ngspice wrdata
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

TIME = "time"


class WaveformError(RuntimeError):
    pass


@dataclass
class Waveforms:
    path:     Path
    time:     list
    columns:  dict


def parse_value(path, number, field, error):
    try:
        value = float(field)
    except ValueError:
        raise error(f"{path}, line {number}: '{field}' is not a number") from None
    if not math.isfinite(value):
        raise error(f"{path}, line {number}: the value '{field}' is not finite")
    return value


def read_waveforms(path, error=WaveformError, least=1):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, time strictly rising."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path}: {getattr(failure, 'strerror', None) or failure}") from None
    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise error(f"{path}: the file is empty")

    (_, names), rows = lines[0], lines[1:]
    if names[0] != TIME:
        raise error(f"{path}, line 1: the header starts with '{names[0]}', not with {TIME}")
    if len(set(names)) != len(names):
        raise error(f"{path}, line 1: a column name is repeated")
    if len(rows) < least:
        raise error(f"{path}: the waveform holds " + ("no samples" if least == 1 else f"fewer than {least} samples"))

    values = [[] for _ in names]
    for number, fields in rows:
        if len(fields) != len(names):
            raise error(f"{path}, line {number}: {len(fields)} fields where the header names {len(names)}")
        for column, field in zip(values, fields):
            column.append(parse_value(path, number, field, error))

    time = values[0]
    for index in range(1, len(time)):
        if time[index] <= time[index - 1]:
            raise error(f"{path}: time goes from {time[index - 1]:.9g} s to {time[index]:.9g} s "
                        f"at sample {index + 1}")
    return Waveforms(path, time, dict(zip(names[1:], values[1:])))
