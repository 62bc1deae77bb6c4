"""VDDP detector bench: trip points of its instances on a rising and a falling VDDP ramp."""

from measure.wrdata import TableError, crossings, judge_run, value_at

INSTANCES = 40
COLUMNS = ["v(vddp)"] + [f"v(ok{index})" for index in range(INSTANCES)]


def trip_points(table, vdd):
    """VDDP at the rising and at the falling crossing of each detector's output through VDD/2.

    The ramp rises once and falls once, so each output must rise exactly once and fall
    exactly once, rising first.
    """
    time = table["_scale"]
    rises, falls = [], []
    for index in range(INSTANCES):
        rising, falling = crossings(time, table[f"v(ok{index})"], vdd / 2)
        if len(rising) != 1 or len(falling) != 1:
            raise TableError(f"detector {index}: output rose {len(rising)} and fell {len(falling)} times, expected once each")
        if falling[0] < rising[0]:
            raise TableError(f"detector {index}: output fell before it rose")
        rises.append(value_at(table, "v(vddp)", rising[0]))
        falls.append(value_at(table, "v(vddp)", falling[0]))
    return rises, falls


def judge(table, vdd):
    """Least hysteresis and highest trips of all instances, each as a share of VDD."""
    rises, falls = trip_points(table, vdd)
    hysteresis = [(rise - fall) / vdd for rise, fall in zip(rises, falls)]
    return {
        "hysteresis_min": min(hysteresis),
        "trip_rise_max": max(rises) / vdd,
        "trip_rise_min": min(rises) / vdd,
        "trip_fall_max": max(falls) / vdd,
        "trip_fall_min": min(falls) / vdd,
    }


def main():
    figures = judge_run("detector.txt", judge, COLUMNS)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
