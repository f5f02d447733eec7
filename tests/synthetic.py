NS = 1e-9


def pwl(points):
    points = sorted(points)

    def value(t):
        if t <= points[0][0]:
            return points[0][1]
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]
    return value, [p[0] for p in points]


def pulses(intervals, high=1.2, edge=2 * NS):
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, high), (fall - edge / 2, high), (fall + edge / 2, 0.0)]
    return pwl(points)
