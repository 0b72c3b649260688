import numpy as np

from make_cases import ragged_grid, write

SEED = 20261226

# TWO EDGES IN ONE RECORD
# The output steps from 0.3 V to 0.6 V at 0.5 us and back at 1.2 us, each edge an exponential.
# Within 0.1 % of the final value: 0.6 mV after the rise, so tau ln(500), and 0.3 mV after the
# fall, so tau ln(1000). The CM dips after each edge and recovers.
RISE = 0.5e-6
FALL = 1.2e-6
END = 2.0e-6
LOW = 0.3
HIGH = 0.6
CM = 0.9
CASES = {  # file: rise tau, fall tau, CM dip after the rise, after the fall
    "edges_slow_rise.dat": (40e-9, 20e-9, 0.08, 0.05),
    "edges_slow_fall.dat": (20e-9, 40e-9, 0.05, 0.08),
}

# ONE LINE WAKING
# A line falls from 1.8 V to 0.9 V after 0.5 us with a 100 ns time constant, so it is within
# 5 % of its step from the end after tau ln(20).
LINE_FROM = 1.8
LINE_TO = 0.9
LINE_TAU = 100e-9


def approach(time, start, edge, end, tau):
    since = np.clip(time - edge, 0, None)
    return end + (start - end) * np.exp(-since / tau)


def dip(time, edge, depth, tau):
    since = np.clip(time - edge, 0, None)
    return depth * (time > edge) * np.exp(-since / tau)


def main():
    rng = np.random.default_rng(SEED)
    time = ragged_grid(rng, END, 0.5e-9, 2e-9)
    time = np.unique(np.concatenate([time, [RISE, RISE + 1e-12, FALL, FALL + 1e-12]]))

    for name, (rise_tau, fall_tau, rise_dip, fall_dip) in CASES.items():
        output = np.where(time <= FALL, approach(time, LOW, RISE, HIGH, rise_tau),
                          approach(time, HIGH, FALL, LOW, fall_tau))
        cm = CM - dip(time, RISE, rise_dip, 30e-9) * (time <= FALL) - dip(time, FALL, fall_dip, 30e-9)
        write(name, "time", ["dm", "cm"], [time, output, cm])

    line = approach(time, LINE_FROM, RISE, LINE_TO, LINE_TAU)
    write("edges_line.dat", "time", ["vbp"], [time, line])

    # Still about 5 % off its new value when the second edge comes
    late = np.where(time <= FALL, approach(time, LOW, RISE, HIGH, 300e-9),
                    approach(time, HIGH, FALL, LOW, 20e-9))
    write("edges_unsettled.dat", "time", ["dm", "cm"], [time, late, np.full(time.shape, CM)])


if __name__ == "__main__":
    main()
