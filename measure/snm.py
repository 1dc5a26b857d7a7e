import os

# One BLAS thread. The extraction does no linear algebra, and the idle threads
# of a parallel OpenBLAS cost more CPU at start-up than the whole measurement.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from waveform import MeasureError, Parser, figure, read_table, run  # noqa: E402

MINIMUM_POINTS = 20
SPAN_TOLERANCE = 0.02  # of VDD, at both ends of a sweep
MONOTONIC_TOLERANCE = 0.01  # of VDD, rise allowed in a response
TOUCH_TOLERANCE = 1e-5  # of VDD, curves closer than this touch
ROOT2 = np.sqrt(2.0)


# CURVES

def read_curve(path):
    _, data = read_table(path, columns=2, minimum_rows=MINIMUM_POINTS)
    sweep, response = data[:, 0], data[:, 1]
    if np.any(np.diff(sweep) <= 0):
        raise MeasureError(f"{path}: sweep is not increasing")
    return sweep, response


def check_curve(path, sweep, response, vdd):
    if sweep[0] > SPAN_TOLERANCE * vdd or sweep[-1] < (1 - SPAN_TOLERANCE) * vdd:
        raise MeasureError(
            f"{path}: sweep runs from {sweep[0]:.4g} V to {sweep[-1]:.4g} V, not 0 to {vdd:.4g} V")
    rise = response - np.minimum.accumulate(response)
    if rise.max() > MONOTONIC_TOLERANCE * vdd:
        raise MeasureError(f"{path}: response rises by {rise.max():.4g} V, not monotonic")


def inside_rails(response, vdd):
    # A boosted bitline pulls the low node below ground, and its pull-down then
    # lifts it back towards VSS as the sweep goes on. The other curve only spans
    # the rails, so the response is clipped to them before it is judged.
    return np.clip(response, 0.0, vdd)


def read_butterfly(folder, prefix):
    paths = [os.path.join(folder, f"{prefix}_{side}.txt") for side in ("q", "qb")]
    curves = [read_curve(path) for path in paths]
    vdd = max(sweep[-1] for sweep, _ in curves)
    if vdd <= 0:
        raise MeasureError(f"{paths[0]}: sweep top {vdd:.4g} V is not positive")
    curves = [(sweep, inside_rails(response, vdd)) for sweep, response in curves]
    for path, (sweep, response) in zip(paths, curves):
        check_curve(path, sweep, response, vdd)
    return curves[0], curves[1], vdd


# SQUARES

def runs(sign):
    edges = np.flatnonzero(np.diff(sign)) + 1
    starts = np.concatenate([[0], edges])
    stops = np.concatenate([edges, [len(sign)]])
    return [(sign[start], start, stop) for start, stop in zip(starts, stops)]


def side_margins(curve_q, curve_qb, vdd):
    q_sweep, qb_response = curve_q
    qb_sweep, q_response = curve_qb

    # 45-degree rotation
    # Clip each response to its running minimum so that u rises strictly along
    # both curves despite solver noise.
    qb_a = np.minimum.accumulate(qb_response)
    q_b = np.minimum.accumulate(q_response)[::-1]
    qb_b = qb_sweep[::-1]
    u_a, v_a = (q_sweep - qb_a) / ROOT2, (q_sweep + qb_a) / ROOT2
    u_b, v_b = (q_b - qb_b) / ROOT2, (q_b + qb_b) / ROOT2

    low, high = max(u_a[0], u_b[0]), min(u_a[-1], u_b[-1])
    if low >= high:
        raise MeasureError("the two curves do not overlap")
    u = np.unique(np.concatenate([u_a, u_b]))
    u = u[(u >= low) & (u <= high)]
    gap = np.interp(u, u_a, v_a) - np.interp(u, u_b, v_b)  # negative in the lobe of state one
    sign = np.where(np.abs(gap) <= TOUCH_TOLERANCE * vdd, 0, np.sign(gap)).astype(int)

    # Lobes between crossings
    # Skip runs that reach either end of the overlap, because those are slivers
    # beyond the outer stable points.
    lobes = [(value, slice(start, stop)) for value, start, stop in runs(sign)
             if value != 0 and start > 0 and stop < len(sign)]
    one = [-gap[part].min() for value, part in lobes if value < 0]
    zero = [gap[part].max() for value, part in lobes if value > 0]

    # Squares of missing lobes
    # Look for the smallest gap only beyond the widest point of the other side,
    # so that the surviving stable point, where the gap is zero, is left out.
    if one:
        margin_one = max(one) / ROOT2
    else:
        split = int(np.argmax(gap[:max(1, np.count_nonzero(u <= 0))]))
        margin_one = -gap[split:].min() / ROOT2
    if zero:
        margin_zero = max(zero) / ROOT2
    else:
        first = min(int(np.count_nonzero(u < 0)), len(u) - 1)
        split = first + int(np.argmin(gap[first:]))
        margin_zero = gap[:split + 1].max() / ROOT2
    return margin_one, margin_zero


# MARGINS

def hold_margin(folder):
    curve_q, curve_qb, vdd = read_butterfly(folder, "hold")
    return min(side_margins(curve_q, curve_qb, vdd))


def write_margins(folder):
    curve_q, curve_qb, vdd = read_butterfly(folder, "write0")
    margin_one, _ = side_margins(curve_q, curve_qb, vdd)
    curve_q, curve_qb, vdd = read_butterfly(folder, "write1")
    _, margin_zero = side_margins(curve_q, curve_qb, vdd)
    return -margin_one, -margin_zero


def main(arguments):
    parser = Parser(prog="snm.py")
    parser.add_argument("mode", choices=["hold", "write", "both"])
    parser.add_argument("folder")
    options = parser.parse_args(arguments)
    lines = []
    if options.mode in ("write", "both"):
        write0, write1 = write_margins(options.folder)
        lines += [figure("wsnm_v", min(write0, write1)), figure("wsnm0_v", write0), figure("wsnm1_v", write1)]
    if options.mode in ("hold", "both"):
        lines.append(figure("hold_snm_v", hold_margin(options.folder)))
    return lines


if __name__ == "__main__":
    run(main, "snm.py")
