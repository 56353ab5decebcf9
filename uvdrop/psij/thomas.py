import numpy as np

from ..errors import UvdropError


def forward_sweep(lower, diagonal, upper, right):
    """The forward sweep of the Thomas algorithm: u' and b' of each row.

    lower[i] multiplies x[i-1] and upper[i] multiplies x[i+1]; lower[0] and upper[-1] are not read.
    right may hold several right-hand sides as columns. The first row divides b_1 by d_1, which the
    typeset form of the sweep shows as d_1.
    """
    diagonal = np.asarray(diagonal)
    size = diagonal.shape[0]
    if size == 0:
        raise UvdropError("a tridiagonal system needs at least one row")
    lower, upper, right = np.asarray(lower), np.asarray(upper), np.asarray(right)
    if lower.shape[0] != size or upper.shape[0] != size or right.shape[0] != size:
        raise UvdropError(f"tridiagonal rows differ in number: {lower.shape[0]}, {size}, {upper.shape[0]}, {right.shape[0]}")

    kind = np.result_type(lower, diagonal, upper, right, float)
    upper_swept = np.zeros(size, dtype=kind)
    right_swept = np.zeros(right.shape, dtype=kind)

    for row in range(size):
        pivot = diagonal[row] - (lower[row] * upper_swept[row - 1] if row else 0)
        if pivot == 0 or not np.isfinite(pivot):
            raise UvdropError(f"the forward sweep meets a zero pivot at row {row + 1} of {size}")
        if row < size - 1:
            upper_swept[row] = upper[row] / pivot
        carried = lower[row] * right_swept[row - 1] if row else 0
        right_swept[row] = (right[row] - carried) / pivot
    return upper_swept, right_swept


def back_substitution(upper_swept, right_swept):
    solution = np.array(right_swept, copy=True)
    for row in range(solution.shape[0] - 2, -1, -1):
        solution[row] = right_swept[row] - upper_swept[row] * solution[row + 1]
    return solution


def solve(lower, diagonal, upper, right):
    return back_substitution(*forward_sweep(lower, diagonal, upper, right))
