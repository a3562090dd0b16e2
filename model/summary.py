"""Table of the model bench's figures, one line a corner: python3 -m model.summary RUN/spec/model"""

import json
import os
import sys

CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = (
    ("VNEG rejection at 1 MHz, model (dB)", "rejection_db", "{:.1f}"),
    ("transistors (dB)", "transistor_rejection_db", "{:.1f}"),
    ("gap at 1 MHz (dB)", "rejection_gap_db", "{:.2f}"),
    ("largest gap, 10 kHz to 10 MHz (dB)", "largest_gap_db", "{:.2f}"),
    ("at (MHz)", "largest_gap_hz", "{:.2g}"),
    ("VDD rejection at 100 kHz, model (dB)", "vdd_rejection_db", "{:.1f}"),
    ("transistors (dB)", "transistor_vdd_rejection_db", "{:.1f}"),
    ("noise, model (uVrms)", "noise_uvrms", "{:.0f}"),
    ("transistors (uVrms)", "transistor_noise_uvrms", "{:.0f}"),
    ("phase margin, model (deg)", "phase_margin_deg", "{:.1f}"),
    ("systematic offset at VOUT (mV)", "offset_mv", "{:.2f}"),
    ("sigma at VOUT (mV)", "offset_sigma_mv", "{:.2f}"),
)


def main(folder):
    lines = ["| Corner | " + " | ".join(title for title, _, _ in COLUMNS) + " |",
             "|---" * (len(COLUMNS) + 1) + "|"]
    for corner in CORNERS:
        path = os.path.join(folder, corner, "model.json")
        try:
            with open(path) as f:
                figures = json.load(f)["figures"]
        except (FileNotFoundError, json.JSONDecodeError, KeyError) as error:
            print(f"summary: no model figures in {path}: {error}", file=sys.stderr)
            return 1
        cells = []
        for _, key, style in COLUMNS:
            value = figures[key] / 1e6 if key == "largest_gap_hz" else figures[key]
            cells.append(style.format(value))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/model/spec/model"))
