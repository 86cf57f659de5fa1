#!/usr/bin/env python3
"""AGOLF iq_ac: gain, phase and cut-off mismatch of the pair's two channels from one AC run."""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from meas import MeasError, cutoff_hz, gain_db_at, read_wrdata  # noqa: E402
from meas.pair import band_mismatch, image_rejection_db  # noqa: E402

BAND = (100e3, 1e6)


def main():
    data = read_wrdata(Path(os.environ.get("SIGNOFF_DIR", ".")) / "iq_ac.txt")
    freq, h_i, h_q = data["frequency"], data["hi"], data["hq"]

    # CUT-OFF
    cutoffs = {}
    for name, h in (("i", h_i), ("q", h_q)):
        mag_db = 20 * np.log10(np.abs(h))
        cutoffs[name] = cutoff_hz(freq, mag_db)
        print(f"channel {name.upper()}: {gain_db_at(freq, mag_db, BAND[0]):.4f} dB at 100 kHz, "
              f"-3 dB at {cutoffs[name] / 1e6:.5f} MHz")

    # MISMATCH
    gain_db, phase_deg = band_mismatch(freq, h_i, h_q, *BAND)
    print(f"iq_gain_mismatch_db = {gain_db:.5f}")
    print(f"iq_phase_mismatch_deg = {phase_deg:.5f}")
    print(f"iq_fc_mismatch_pct = {100 * abs(cutoffs['q'] / cutoffs['i'] - 1):.5f}")
    print(f"fc_i_mhz = {cutoffs['i'] / 1e6:.5f}")
    print(f"fc_q_mhz = {cutoffs['q'] / 1e6:.5f}")

    # IMAGE REJECTION
    # The worst gain and the worst phase mismatch are taken together, wherever in
    # the band each falls, so the figure is a floor for the band.
    # Without mismatch the two channels can agree to the last digit written.
    if gain_db == 0 and phase_deg == 0:
        print("image rejection unbounded: the channels agree exactly (no mismatch drawn)")
    else:
        print(f"irr_db = {image_rejection_db(gain_db, phase_deg):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasError, KeyError, OSError) as err:
        print(f"iq_ac post failed: {err}", file=sys.stderr)
        sys.exit(1)
