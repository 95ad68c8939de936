# =============================================================================
# figures.py  matplotlib drawing of the datasheet plots
# =============================================================================

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402

SIZE = (6.4, 4.0)
DPI  = 100

# The extracted integrators with every other block as schematic, as in
# every bench of the sign-off configuration.
SOURCE = "extracted core"


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)


def ac_response(responses, path, corner="tt"):
    figure, axes = plt.subplots(figsize=SIZE)
    for code, response in sorted(responses.items()):
        axes.semilogx(response["freq"], response["db"],
                      label=f"code {code}, f-3dB {response['f3db_khz']:.1f} kHz")
    axes.set_ylim(-60, 5)
    axes.set_xlim(1e3, 20e6)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential output over input (dB)")
    codes = [str(code) for code in sorted(responses)]
    listed = ", ".join(codes[:-1]) + " and " + codes[-1] if len(codes) > 1 else codes[0]
    axes.set_title(f"AC response, {corner}, code{'s' * (len(codes) > 1)} {listed}, {SOURCE}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(figure, path)


def tuning_law(curves, points, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, (codes, f3db) in sorted(curves.items()):
        axes.plot(codes, f3db, label=f"model, {corner}")
    codes = sorted(points)
    axes.plot(codes, [points[code] for code in codes], "ko", label=f"transistors, tt, {SOURCE}")
    axes.set_xlim(0, 32)
    axes.set_xlabel("Code")
    axes.set_ylabel("f-3dB (kHz)")
    axes.set_title("Tuning law, model sweep of codes 1 to 31 against the ac bench", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    save(figure, path)


def noise_spectrum(freq, density, output_rms, input_na, path):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(freq, density * 1e12)
    axes.set_ylim(0, 1.2 * density.max() * 1e12)
    axes.set_xlim(freq[0], freq[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (pA/sqrt(Hz))")
    axes.set_title(f"Output noise, fast_hot, code 12, {SOURCE}", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.text(0.03, 0.05,
              f"1 kHz to 1 MHz: {output_rms * 1e9:.2f} nA rms at the output, "
              f"{input_na:.2f} nA input-referred",
              transform=axes.transAxes, fontsize=8)
    save(figure, path)


def test_step(record, path, window=(-1e-6, 4e-6)):
    edge = record["edge"]
    time = record["time"]
    shown = (time >= edge + window[0]) & (time <= edge + window[1])
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time[shown] - edge) * 1e6, record["response"][shown] * 1e3)
    axes.axvline(0, color="grey", linestyle=":")
    axes.axvline(record["tp_us"], color="grey", linestyle="--")
    axes.set_xlabel("Time after the sq edge (us)")
    axes.set_ylabel("V(tp) - V(tn) (mV)")
    axes.set_title(f"Test-mode step, tt, code 12, {SOURCE}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.text(0.97, 0.6,
              f"time to peak {record['tp_us'] * 1e3:.0f} ns\n"
              f"overshoot {record['overshoot_pct']:.1f} %\n"
              f"step f0 {record['f0_step_khz']:.1f} kHz\n"
              f"AC-fitted f0 {record['f0_fit_khz']:.1f} kHz ({record['f0_err_pct']:+.2f} %)\n"
              f"step gain {record['step_gain_db']:.2f} dB\n"
              f"AC DC gain {record['gain_dc_db']:.2f} dB",
              transform=axes.transAxes, fontsize=8, ha="right", va="center")
    save(figure, path)
