"""Generated compare.png (python3 runs/sizer/random/compare.py, from any folder): best fitness per
generation of the random-start run (runs/sizer/random/convergence.csv) beside the two hand-started
runs (runs/sizer/run1/convergence.csv, runs/sizer/convergence.csv). Also prints the table of
runs/sizer/random/README.md. Fitness 0 is drawn at the plot's floor, 1e-4.
"""
import csv
import os

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

HERE = os.path.dirname(os.path.abspath(__file__))
SIZER = os.path.dirname(HERE)
RUNS = [("random start, seed 3 (random/)", os.path.join(HERE, "convergence.csv")),
        ("first run, seed 1 (run1/)", os.path.join(SIZER, "run1", "convergence.csv")),
        ("second run, seed 2 (runs/sizer/)", os.path.join(SIZER, "convergence.csv"))]
FLOOR = 1e-4


def read(path):
    with open(path) as fh:
        return [(int(r["generation"]), int(r["evaluations"]), float(r["best_fitness"]))
                for r in csv.DictReader(fh)]


def main():
    data = [(label, read(path)) for label, path in RUNS]
    last = max(g for _, rows in data for g, _, _ in rows)
    print("| generation | " + " | ".join(label for label, _ in data) + " |")
    print("|---:|" + "---:|" * len(data))
    for g in range(last + 1):
        cells = []
        for _, rows in data:
            row = next((r for r in rows if r[0] == g), None)
            cells.append(f"{row[2]:.4g} ({row[1]})" if row else "")
        print(f"| {g} | " + " | ".join(cells) + " |")
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for label, rows in data:
        ax.semilogy([r[0] for r in rows], [max(r[2], FLOOR) for r in rows], marker=".",
                    label=label)
    ax.set_xlabel("generation")
    ax.set_ylabel(f"best fitness (0 drawn at {FLOOR:g})")
    ax.set_title("pewlc sizer: random start against the hand-started runs")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(os.path.join(HERE, "compare.png"), format="png")


if __name__ == "__main__":
    main()
