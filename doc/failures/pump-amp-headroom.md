# Pump: amplifier gain collapsed at ss with the inputs at 0.45 V

The first cp_amp had an SLVT input pair, a 4-fin LVT PMOS mirror load and a single-device NMOS sink in the second stage. At ss (0.665 V, 125 C) with both inputs at 0.45 V its open-loop gain was 31.2 dB, against the 40 dB needed. With the tail at 0.45 V minus an SLVT gate drive and the mirror node one LVT gate drive below 0.665 V, the input pair had about 0.1 V across it and left saturation.

The fix was taken in three steps, each run at ss and 0.45 V:

| Change | Gain at ss, 0.45 V |
|---|---|
| first cut, 4-fin LVT mirror load | 31.2 dB |
| mirror load and second-stage PMOS to SLVT | 38.8 dB |
| second-stage sink made two-high | 39.9 dB |
| SLVT mirror load widened to 8 fins | 45.2 dB |

The lower current density and threshold of the load raise the mirror node by enough to hold the input pair in saturation. Gain stays above 45 dB at tt, ss and ff over 0.25 to 0.45 V in the standalone run. The pump bench prints the in-place figures as `amp_gain_db_*` and `buf_gain_db_*`.
