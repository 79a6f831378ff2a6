from .decks import band_guesses, oscillator_frequencies
from .parameters import WINDOW


def tuning(setup):
    vdd = setup.vdd
    low, high = WINDOW[0] * vdd, WINDOW[1] * vdd
    points = [(band, vctrl) for band in range(16) for vctrl in (low, high)]
    guesses = band_guesses(setup, (low, high), "tuning_coarse")
    found = oscillator_frequencies(setup, points, "tuning", [guesses[vctrl][band] for band, vctrl in points])
    bottom, top = found[0::2], found[1::2]
    with open(setup.folder / "tuning.csv", "w") as table:
        table.write("band,f_low_ghz,f_high_ghz\n")
        for band in range(16):
            table.write(f"{band},{bottom[band] / 1e9:.5f},{top[band] / 1e9:.5f}\n")
            print(f"band {band:2d}: {bottom[band] / 1e9:.4f} to {top[band] / 1e9:.4f} GHz")
    # Bands fall in frequency as the code rises; each pair is the faster band's bottom against the slower one's top.
    overlaps = [(top[band + 1] - bottom[band]) / bottom[band] * 100 for band in range(15)]
    spans = [(top[band] - bottom[band]) / ((top[band] + bottom[band]) / 2) * 100 for band in range(16)]
    return {"fmin_ghz": min(bottom) / 1e9, "fmax_ghz": max(top) / 1e9, "overlap_min_pct": min(overlaps),
            "span_min_pct": min(spans)}
