#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# make_results_report.py  Writes a made-up sign-off report for the tests
# ---------------------------------------------------------------------------
# Run from the project root; writes tests/cases/results_report.json in the
# form of the report of `signoff run`. Its figures are made up: they are no
# result of the macro.
import json

# row: (worst, where, status, values of the row in all)
ROWS = {
    "gap":             (0.7406, "slow sample 10", "pass", 30),
    "function_tt":     (0.7213, "tt", "pass", 1),
    "function":        (0.7399, "fast", "pass", 3),
    "inl":             (0.3733, "slow sample 3", "pass", 30),
    "dnl":             (0.4399, "slow sample 10", "pass", 30),
    "inl_stretch":     (0.3733, "slow sample 3", "met", 30),
    "model_agreement": (0.1042, "fast", "pass", 3),
    "gain":            (88.31, "slow", "pass", 3),
    "phase_margin":    (61.27, "slow", "fail", 3),
    "settling":        (2.912, "slow", "pass", 3),
    "idd":             (19.62, "tt", "pass", 1),
    "iref":            (20.41, "fast", "measured", 3),
    "logic_bench":     (0, "tt", "pass", 1),
    "logic_reset":     (0, "tt", "pass", 1),
    "flow_setup":      (3.25, "tt", "pass", 1),
    "flow_hold":       (0.112, "tt", "pass", 1),
    "flow_drc":        (0, "tt", "pass", 1),
}
UNITS = {"gap": "LSB", "function_tt": "LSB", "function": "LSB", "inl": "LSB", "dnl": "LSB", "inl_stretch": "LSB",
         "model_agreement": "LSB", "gain": "dB", "phase_margin": "deg", "settling": "us", "idd": "uA",
         "iref": "uA", "flow_setup": "ns", "flow_hold": "ns"}
LIMITS = {"gap": "at most 0.85", "function_tt": "at most 0.85", "function": "at most 0.85", "inl": "at most 0.5",
          "dnl": "at most 0.9", "inl_stretch": "at most 0.4", "model_agreement": "at most 0.25",
          "gain": "at least 70", "phase_margin": "at least 55", "settling": "at most 5", "idd": "at most 40",
          "iref": "no limit", "logic_bench": "at most 0", "logic_reset": "at most 0", "flow_setup": "at least 0",
          "flow_hold": "at least 0", "flow_drc": "at most 0"}
STRETCH = ("inl_stretch", "iref")


def text(row):
    worst, where, _, count = ROWS[row]
    words = f"{worst:.7g} {UNITS.get(row, '')}".strip() + f" ({LIMITS[row]}) at {where}"
    return words + f"; {count} values from {0.9 * worst:.5g} to {worst:.5g}" * (count > 1)


items = [{"name": "corners", "status": "pass", "text": "tt, slow and fast"}]
items += [{"name": row, "status": status, "text": text(row)}
          for row, (_, _, status, _) in ROWS.items() if row not in STRETCH]
items[[item["name"] for item in items].index("phase_margin")]["pending"] = "made-up open item"
notes = [f"stretch row {row}, {ROWS[row][2]}: {text(row)}" for row in STRETCH]
notes.append("pelta_tgate, pelta_levelshift and 5 more: simulated from the SPICE netlist, with no layout extracted")

report = {
    "version": "made-up",
    "name": "pelta",
    "top": None,
    "verdict": "OPEN",
    "release": False,
    "not_run": [],
    "figures": {f"spec.{row}": worst for row, (worst, _, _, _) in ROWS.items()},
    "checks": {
        "lock": {"status": "pass", "seconds": 0.1, "items": [], "figures": {}, "notes": []},
        "spec": {"status": "open", "seconds": 1.0, "items": items, "figures": {}, "notes": notes},
    },
    "inputs": {},
}
with open("tests/cases/results_report.json", "w") as stream:
    stream.write(json.dumps(report, indent=1) + "\n")
