"""Histogram against transitions"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from spangen.linearity import histogram, loop, transitions
from spangen.linearity.transitions import DNL_LIMIT_LSB, INL_LIMIT_LSB

# Draw sets (name, stage-1 sigma, stage-2 sigma, seed offset). The harsh set doubles
# both sigmas, so most of its converters fail the DNL limit.
SETS = (
    ("nominal", 0.0025, 0.025, 0),
    ("harsh", 0.005, 0.05, 1),
)
PERCENTILES = (50, 90, 99)
LISTED = 5
OUTPUT = Path("build/linearity")

# The plotted converter is converter PLOT_INDEX of the nominal set drawn with PLOT_SEED
# and PLOT_SAMPLES, so it is also in the study run of that seed and size. Its transition
# DNL is just past the limit and its histogram DNL is not.
PLOT_SEED = 11
PLOT_SAMPLES = 1000
PLOT_INDEX = 116

FIGURES = {
    "dnl": "per-code DNL, largest of a converter (LSB)",
    "inl": "per-code INL, largest of a converter (LSB)",
    "dnl_max_lsb": "dnl_max_lsb difference (LSB)",
    "inl_max_lsb": "inl_max_lsb difference (LSB)",
    "gain_error_pct": "gain_error_pct difference (%)",
    "offset_error_pct": "offset_error_pct difference (%)",
}
VERDICTS = ("both pass", "both fail", "histogram only passes", "transitions only pass")


@dataclass
class Study:
    name: str
    sigma1: float
    sigma2: float
    seed: int
    samples: int
    rows: list = field(default_factory=list)
    excluded: list = field(default_factory=list)
    dnl_differences: list = field(default_factory=list)


def per_code(values, name):
    values = np.asarray(values, dtype=float)
    if values.shape != (histogram.INNER,):
        raise ValueError(f"{name} must hold {histogram.INNER} codes, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def worst(difference):
    """Largest |difference| and its code, counted from code 1."""
    index = int(np.argmax(np.abs(difference)))
    return float(abs(difference[index])), index + 1


def compare(measured, reference):
    """Histogram minus transition figures of one converter."""
    row = {}
    for name in ("dnl", "inl"):
        difference = per_code(getattr(measured, name), f"histogram {name}") \
            - per_code(getattr(reference, name), f"transition {name}")
        row[name], row[f"{name}_code"] = worst(difference)
    for name in ("dnl_max_lsb", "inl_max_lsb", "gain_error_pct", "offset_error_pct"):
        row[name] = float(getattr(measured, name)) - float(getattr(reference, name))
        if not np.isfinite(row[name]):
            raise ValueError(f"{name} difference is not finite")
    row["verdict"] = verdict(measured.linear_pass, reference.linear_pass)
    return row


def verdict(measured_pass, reference_pass):
    if measured_pass not in (0, 1) or reference_pass not in (0, 1):
        raise ValueError(f"linear_pass must be 0 or 1, got {measured_pass!r} and "
                         f"{reference_pass!r}")
    if measured_pass == reference_pass:
        return VERDICTS[0] if measured_pass else VERDICTS[1]
    return VERDICTS[2] if measured_pass else VERDICTS[3]


def statistics(values):
    """Percentiles and largest of |values| over converters, and their signed mean."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no converter to take statistics over")
    if not np.all(np.isfinite(values)):
        raise ValueError("a difference is not finite")
    size = np.abs(values)
    figures = {f"p{p}": float(np.percentile(size, p)) for p in PERCENTILES}
    figures["largest"] = float(np.max(size))
    figures["mean"] = float(np.mean(values))
    return figures


def largest(rows, name, count=LISTED):
    """The count rows of largest |name|, largest first."""
    return sorted(rows, key=lambda row: abs(row[name]), reverse=True)[:count]


def picked(currents, index):
    """Converter index of a batch as a batch of one."""
    names = ("weights1", "copies1", "returns1", "keep_alive", "weights2", "copies2",
             "offsets", "residue_max", "residue_gain")
    return loop.Currents(**{name: getattr(currents, name)[index:index + 1] for name in names})


def measure_batch(study, currents):
    found = loop.transitions(currents)
    measured = histogram.convert(currents)
    for index in range(currents.samples):
        reasons = []

        # Keep every converter either compared or excluded with its reason
        if measured[index].degenerate:
            reasons.append(f"histogram is degenerate, {measured[index].degenerate}")
        try:
            reference = transitions.measure(found[index], loop.LSB)
        except ValueError as error:
            reasons.append(f"transitions give no figures, {error}")
        if reasons:
            study.excluded.append((index, "; ".join(reasons)))
            continue

        row = compare(measured[index], reference)
        row["index"] = index
        row["reference_dnl_max"] = reference.dnl_max_lsb
        study.rows.append(row)
        study.dnl_differences.append(measured[index].dnl - reference.dnl)
    return study


def run(name, sigma1, sigma2, samples, seed):
    study = Study(name, sigma1, sigma2, seed, samples)
    print(f"study: {name}: drawing {samples} converters, stage-1 sigma {sigma1:.2%}, "
          f"stage-2 sigma {sigma2:.2%}, seed {seed}")
    measure_batch(study, loop.draw(sigma1, sigma2, samples, seed=seed))
    print(f"study: {name}: {len(study.rows)} compared, {len(study.excluded)} excluded")
    return study


def summary(study):
    """Statistics of every figure over the compared converters of a set."""
    if not study.rows:
        raise ValueError(f"set {study.name}: every one of its {study.samples} converters "
                         f"is excluded")
    return {name: statistics([row[name] for row in study.rows]) for name in FIGURES}


def verdict_counts(study):
    counts = dict.fromkeys(VERDICTS, 0)
    for row in study.rows:
        counts[row["verdict"]] += 1
    return counts


def mismatches(study):
    counts = verdict_counts(study)
    return counts[VERDICTS[2]] + counts[VERDICTS[3]]


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def report(studies, command):
    """Markdown summary of every set."""
    lines = ["# Histogram against transitions", "",
             "Every converter is measured twice, by the concurrent histogram of "
             f"{histogram.SAMPLES} ramp samples and from its exact transitions. The tables "
             "give the histogram figure minus the transition figure. The per-code rows hold "
             "the largest absolute difference over the codes of each converter, and the "
             "other rows the signed difference. Percentiles and the largest value are taken "
             "over the absolute values of the converters of a set, the mean over the signed "
             f"values. One histogram count is {histogram.RESOLUTION_LSB:.4f} LSB.", "",
             f"Command: `{command}`", "", "## Sets", ""]
    rows = []
    for study in studies:
        reference = [row["reference_dnl_max"] for row in study.rows]
        over = sum(value > DNL_LIMIT_LSB for value in reference)
        rows.append([study.name, f"{study.sigma1:.2%}", f"{study.sigma2:.2%}", study.seed,
                     study.samples, len(study.rows), len(study.excluded),
                     f"{np.median(reference):.3f}" if reference else "none",
                     f"{np.max(reference):.3f}" if reference else "none", over])
    lines += table(["Set", "Stage-1 sigma", "Stage-2 sigma", "Seed", "Drawn", "Compared",
                    "Excluded", "Transition DNL median (LSB)", "Transition DNL largest (LSB)",
                    f"Over {DNL_LIMIT_LSB} LSB"], rows)

    for study in studies:
        lines += ["", f"## Differences of set {study.name}", ""]
        figures = summary(study)
        rows = [[FIGURES[name]] + [f"{figures[name][f'p{p}']:.4f}" for p in PERCENTILES]
                + [f"{figures[name]['largest']:.4f}", f"{figures[name]['mean']:+.4f}"]
                for name in FIGURES]
        lines += table(["Difference"] + [f"{p}th percentile" for p in PERCENTILES]
                       + ["Largest", "Mean"], rows)

    lines += ["", "## Pass verdicts", "",
              f"A converter passes when its DNL is at most {DNL_LIMIT_LSB} LSB and its INL "
              f"at most {INL_LIMIT_LSB} LSB.", ""]
    rows = [[study.name] + list(verdict_counts(study).values()) + [mismatches(study)]
            for study in studies]
    lines += table(["Set"] + [name.capitalize() for name in VERDICTS] + ["Mismatches"], rows)

    lines += ["", "## Largest differences", ""]
    rows = []
    for study in studies:
        for name in ("dnl", "inl"):
            for row in largest(study.rows, name, 1):
                rows.append([study.name, name.upper(), row["index"], row[f"{name}_code"],
                             f"{row[name]:.4f}"])
    lines += table(["Set", "Figure", "Converter", "Code", "Absolute difference (LSB)"], rows)

    lines += ["", "## Excluded converters", ""]
    rows = [[study.name, index, reason] for study in studies for index, reason in study.excluded]
    if rows:
        lines += table(["Set", "Converter", "Reason"], rows)
    else:
        lines.append("No converter is excluded.")
    return "\n".join(lines) + "\n"


def printed(studies):
    for study in studies:
        figures = summary(study)
        print(f"study: {study.name}: {'difference':<44} "
              + " ".join(f"{f'p{p}':>8}" for p in PERCENTILES) + f" {'largest':>8} {'mean':>8}")
        for name, label in FIGURES.items():
            values = figures[name]
            print(f"study: {study.name}: {label:<44} "
                  + " ".join(f"{values[f'p{p}']:8.4f}" for p in PERCENTILES)
                  + f" {values['largest']:8.4f} {values['mean']:+8.4f}")
        counts = verdict_counts(study)
        print(f"study: {study.name}: verdicts "
              + ", ".join(f"{name} {count}" for name, count in counts.items())
              + f", mismatches {mismatches(study)}")
        for name in ("dnl", "inl"):
            for row in largest(study.rows, name):
                print(f"study: {study.name}: largest {name.upper()} difference "
                      f"{row[name]:.4f} LSB, converter {row['index']}, code {row[f'{name}_code']}")
        for index, reason in study.excluded:
            print(f"study: {study.name}: excluded converter {index}: {reason}")


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_differences(studies, path):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for study in studies:
        if study.dnl_differences:
            values = np.concatenate(study.dnl_differences)
            axes.hist(values, bins=60, histtype="step", label=f"{study.name} set")
    for side in (-1, 1):
        axes.axvline(side * histogram.RESOLUTION_LSB, color="grey", linestyle=":")
    axes.set_xlabel("Histogram DNL minus transition DNL (LSB)")
    axes.set_ylabel("Codes")
    axes.legend()
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def plot(path):
    """DNL and INL of the plotted converter, histogram and transitions."""
    name, sigma1, sigma2, _ = SETS[0]
    currents = picked(loop.draw(sigma1, sigma2, PLOT_SAMPLES, seed=PLOT_SEED), PLOT_INDEX)
    reference = transitions.measure(loop.transitions(currents)[0], loop.LSB)
    measured = histogram.convert(currents)[0]
    if measured.degenerate:
        raise ValueError(f"the plotted converter's histogram is degenerate, "
                         f"{measured.degenerate}")

    plt = pyplot()
    codes = np.arange(1, histogram.INNER + 1)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 4.6), dpi=90)
    for axes, attribute, limit, label in ((top, "dnl", DNL_LIMIT_LSB, "DNL (LSB)"),
                                          (bottom, "inl", INL_LIMIT_LSB, "INL (LSB)")):
        axes.plot(codes, getattr(reference, attribute), color="black", linewidth=0.9,
                  label="transitions")
        axes.plot(codes, getattr(measured, attribute), color="tab:red", linewidth=0,
                  marker=".", markersize=3, label="histogram")
        for side in (-limit, limit):
            axes.axhline(side, color="grey", linestyle=":", linewidth=0.8)
        axes.set_ylabel(label)
        axes.grid(alpha=0.3)
    top.legend(loc="upper right", fontsize="small")
    top.set_title(f"Converter {PLOT_INDEX} of the {name} set, seed {PLOT_SEED}, "
                  f"{PLOT_SAMPLES} drawn", fontsize="medium")
    bottom.set_xlabel("Code")
    bottom.set_xlim(0, histogram.INNER + 1)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)
    print(f"study: plotted converter {PLOT_INDEX} (seed {PLOT_SEED}) to {path}, "
          f"transition DNL {reference.dnl_max_lsb:.4f} LSB, histogram {measured.dnl_max_lsb:.4f} "
          f"LSB, transition INL {reference.inl_max_lsb:.4f} LSB, histogram "
          f"{measured.inl_max_lsb:.4f} LSB")
    return reference, measured


def parse(argv):
    parser = argparse.ArgumentParser(
        prog="python -m spangen.linearity.study",
        description="Compare histogram and transition linearity figures over drawn "
                    "converters, or plot the DNL and INL of one converter")
    parser.add_argument("--samples", type=int, help="converters drawn in each set")
    parser.add_argument("--seed", type=int, help="seed of the nominal set, the harsh set "
                        "takes the next one")
    parser.add_argument("--output", type=Path, default=OUTPUT,
                        help=f"folder of the summary (default {OUTPUT})")
    parser.add_argument("--plot", type=Path, metavar="PATH",
                        help="write the DNL and INL plot of one converter to PATH")
    arguments = parser.parse_args(argv)

    # Require both figures of a study run, or a plot alone
    given = (arguments.samples is not None, arguments.seed is not None)
    if any(given) and not all(given):
        parser.error("--samples and --seed must be given together")
    if not any(given) and arguments.plot is None:
        parser.error("give --samples and --seed, or --plot")
    if arguments.samples is not None and arguments.samples < 1:
        parser.error(f"--samples must be at least 1, not {arguments.samples}")
    if arguments.seed is not None and arguments.seed < 0:
        parser.error(f"--seed must not be negative, not {arguments.seed}")
    return arguments


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    arguments = parse(argv)

    try:
        if arguments.plot is not None:
            plot(arguments.plot)
        if arguments.samples is None:
            return 0

        studies = [run(name, sigma1, sigma2, arguments.samples, arguments.seed + offset)
                   for name, sigma1, sigma2, offset in SETS]
        printed(studies)
        command = "python -m spangen.linearity.study " + " ".join(argv)
        text = report(studies, command)
    except ValueError as error:
        print(f"study: error: {error}", file=sys.stderr)
        return 1

    # Write the summary and the spread of the per-code DNL difference
    arguments.output.mkdir(parents=True, exist_ok=True)
    (arguments.output / "study.md").write_text(text)
    plot_differences(studies, arguments.output / "dnl_difference.png")
    print(f"study: wrote {arguments.output / 'study.md'} and "
          f"{arguments.output / 'dnl_difference.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
