import math

import numpy as np

from .errors import UvdropError

TIME = "time"


def read_vectors(path, names):
    """The time axis and the named vectors of an ngspice binary raw file of one transient.

    Each vector is named as ngspice writes it, such as v(y). A missing file, a vector that the
    file does not hold, a point that is not finite or a time axis that does not rise fails.
    """
    from spicelib import RawRead

    try:
        raw = RawRead(str(path), verbose=False, dialect="ngspice")
        held = {name.lower(): name for name in raw.get_trace_names()}
        if not held:
            raise ValueError("it names no vector")
        missing = [name for name in (TIME, *names) if name.lower() not in held]
        if missing:
            raise UvdropError(f"raw file {path} holds no vector {', '.join(missing)} (it holds {', '.join(held.values())})")
        vectors = {name: np.asarray(raw.get_trace(held[name.lower()]).get_wave()) for name in (TIME, *names)}
    except FileNotFoundError:
        raise UvdropError(f"ngspice wrote no raw file {path}") from None
    except UvdropError:
        raise
    except Exception as error:
        said = str(error).strip().splitlines()[0] if str(error).strip() else type(error).__name__
        raise UvdropError(f"raw file {path} does not read: {said}") from None

    for name, values in vectors.items():
        if np.iscomplexobj(values) or not np.all(np.isfinite(values)):
            raise UvdropError(f"raw file {path}: vector {name} holds a point that is not a finite real number")
        vectors[name] = values.astype(float)

    time = vectors.pop(TIME)
    if time.size < 2 or not np.all(np.diff(time) > 0):
        raise UvdropError(f"raw file {path}: the time axis of {time.size} points does not rise")
    if not math.isclose(time[0], 0.0, abs_tol=1e-18):
        raise UvdropError(f"raw file {path}: the time axis starts at {time[0]:g} s, not at 0")
    return time, vectors
