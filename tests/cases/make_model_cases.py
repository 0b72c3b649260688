import numpy as np

from make_cases import write_complex

# REJECTION SWEEPS OF THE MODEL BENCH
# The two-port of the model's own test: i_r = 1 uA (1 + j f/100 kHz) into o1, i_o = -100 uA
# (1 + j f/100 kHz) into the outputs, Gcm = 1 mS, y_o = -50 mS, y_1 = 10 uS and g_2 = 1 mS. The
# full form gives vcm/vdd = -(2 uA / 1.5 mS)(1 + j f/100 kHz), 57.50 dB at DC, where the held
# form -i_r/Gcm gives 60 dB. The transistors' closed loop lies 1 dB above the full form.
FREQUENCY = np.logspace(1, 9, 161)
ZERO = 1 + 1j * FREQUENCY / 100e3
FLAT = np.ones(FREQUENCY.shape, dtype=complex)
CLOSED_ABOVE_DB = 1.0

SWEEPS = {  # file, vector, CM current or transfer
    "model_rejection_ripple.dat": ("o1", 1e-6 * ZERO),
    "model_rejection_ripple_out.dat": ("out", -1e-4 * ZERO),
    "model_rejection_gcm.dat": ("o1", 1e-3 * FLAT),
    "model_rejection_out.dat": ("out", -5e-2 * FLAT),
    "model_rejection_o1.dat": ("o1", 1e-5 * FLAT),
    "model_rejection_second.dat": ("out", 1e-3 * FLAT),
    "model_closedloop_psrr.dat": ("hcm", -2e-6 / 1.5e-3 * ZERO * 10 ** (-CLOSED_ABOVE_DB / 20)),
}


def main():
    for name, (vector, values) in SWEEPS.items():
        write_complex(name, [vector], FREQUENCY, [values])


if __name__ == "__main__":
    main()
