# Datasheet plots from named signoff runs: python doc/plots.py RUNS OUT
# RUNS holds the --out folders column/ and linearity/ of one `signoff sim` each, and a file
# commit that names the commit they ran at.
import glob
import os
import sys
import tkinter

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# vectors of bench/column.spice's wrdata line, in order
COLUMN_NAMES = ["en", "ready", "clatch", "cmp", "vout", "vcmp", "vref", "az", "cp",
                "sample_n", "sample_p", "nw", "pp", "vddl", "code5", "code4", "code3",
                "code2", "code1", "code0", "win", "row_start", "lp", "lm", "supply_w"]


def run_folder(out, bench, data):
    """The one run of BENCH under a signoff --out folder, and its corner."""
    found = glob.glob(os.path.join(out, "spec", bench, "*", data))
    if len(found) != 1:
        sys.exit(f"expected one {data} under {out}, found {len(found)}")
    folder = os.path.dirname(found[0])
    return found[0], os.path.basename(folder)


def core_source(out):
    """Whether the run simulated the drawn core as extracted or as its schematic."""
    path = os.path.join(out, "netlists", "cds_core.spice")
    with open(path) as handle:
        head = handle.readline()
    return "extracted core" if "extracted" in head else "schematic core"


def commit(runs):
    """The commit that the runs were made at, which the plots target records before them."""
    path = os.path.join(runs, "commit")
    with open(path) as handle:
        name = handle.read().strip()
    if not name or "\n" in name:
        sys.exit(f"{path}: expected one line naming the commit")
    return name


def read_wrdata(path, names):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(names) or not np.all(np.isfinite(data)):
        sys.exit(f"{path}: expected {2 * len(names)} finite columns")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names):
        table[name] = data[:, 2 * index + 1]
    return table


def edges(time, values, level, rising=True):
    above = values > level
    change = np.flatnonzero(above[1:] != above[:-1]) + 1
    return [time[i] for i in change if above[i] == rising]


def save(figure, path, title):
    figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Title": title, "Software": "doc/plots.py"})
    plt.close(figure)
    print(f"wrote {path} ({os.path.getsize(path) // 1024} kB)")


def calibration(table, path, title):
    time = table["time"]
    half = 0.5 * np.median(table["vddl"])
    start = edges(time, table["en"], half)
    ready = edges(time, table["ready"], half)
    if not start or not ready:
        sys.exit("no enable or no ready edge in the column run")
    t0, t1 = start[0], ready[0]
    window = (time >= t0) & (time <= t1 + 1e-6)
    t_us = (time[window] - t0) * 1e6
    code = sum((table[f"code{bit}"][window] > half).astype(int) << bit for bit in range(6))

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8),
                                gridspec_kw={"height_ratios": [2, 1.2, 1]})
    axes[0].plot(t_us, table["vout"][window], lw=0.6, label="vout")
    axes[0].plot(t_us, table["vref"][window], lw=0.6, ls="--", label="vref")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    axes[1].step(t_us, code, where="post", lw=0.8)
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-2, 66)
    axes[1].set_yticks([0, 16, 32, 48, 63])
    axes[2].plot(t_us, table["cmp"][window], lw=0.6)
    axes[2].set_ylabel("cmp (V)")
    axes[2].set_xlabel(f"time from enable (us); ready at {(t1 - t0) * 1e6:.2f} us, "
                       f"final code {code[-1]}")
    for axis in axes:
        axis.axvline((t1 - t0) * 1e6, color="gray", lw=0.5)
        axis.grid(lw=0.3)
    save(figure, path, title)


def row_read(table, path, title):
    time = table["time"]
    half = 0.5 * np.median(table["vddl"])
    reads = edges(time, table["row_start"], half)
    if len(reads) < 2:
        sys.exit("expected a dark and a lit row read in the column run")
    window = time >= reads[0] - 0.3e-6
    t_us = time[window] * 1e6

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8),
                                gridspec_kw={"height_ratios": [2, 1.5, 1]})
    axes[0].plot(t_us, table["vout"][window], lw=0.6, label="vout")
    axes[0].plot(t_us, table["vref"][window], lw=0.6, ls="--", label="vref")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper left", fontsize=7)
    axes[1].plot(t_us, table["nw"][window], lw=0.6, label="n-well node")
    axes[1].plot(t_us, table["pp"][window], lw=0.6, label="p+ node")
    axes[1].set_ylabel("V")
    axes[1].legend(loc="center left", fontsize=7)
    axes[2].plot(t_us, table["row_start"][window], lw=0.6, label="row_start")
    axes[2].plot(t_us, table["sample_n"][window], lw=0.6, label="sample_n")
    axes[2].plot(t_us, table["sample_p"][window], lw=0.6, label="sample_p")
    axes[2].set_ylabel("V")
    axes[2].legend(loc="center left", fontsize=6, ncol=3)
    axes[2].set_xlabel("time (us): dark read, exposure, lit read")
    for axis in axes:
        axis.grid(lw=0.3)
    save(figure, path, title)


def linearity(data, path, title):
    """Residuals of the points that measure/linearity.tcl fits, from its own procedures."""
    tcl = tkinter.Tcl()
    tcl.eval(f"source {{{os.path.join(ROOT, 'measure', 'linearity.tcl')}}}")
    tcl.eval("""
        set ::transfers {}
        set ::figures {}
        rename measure::inl_pct measure::inl_pct_bench
        proc measure::inl_pct {xs ys} {
            lappend ::transfers [list $xs $ys]
            return [measure::inl_pct_bench $xs $ys]
        }
        proc measure::print {name value} { dict set ::figures $name $value }
    """)
    tcl.eval(f"linearity_figures [measure::read_wrdata {{{data}}} $names]")
    figures = dict(zip(*[iter(tcl.splitlist(tcl.eval("set ::figures")))] * 2))
    transfers = tcl.splitlist(tcl.eval("set ::transfers"))
    if len(transfers) != 2:
        sys.exit("expected the n-well and the p+ transfer")

    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for transfer, label, key in zip(transfers, ["n-well", "p+"], ["n", "p"]):
        levels, outputs = (np.array([float(v) for v in tcl.splitlist(part)])
                           for part in tcl.splitlist(transfer))
        slope, offset = np.polyfit(levels, outputs, 1)
        swing = abs(slope * (levels.max() - levels.min()))
        residual = 100 * (outputs - (slope * levels + offset)) / swing
        # node swing from the sampled level, so both junctions share one axis
        swing_v = np.abs(levels - levels[0])
        axis.plot(swing_v, residual, marker="o", ms=3, lw=0.8,
                  label=f"{label}: INL {float(figures[f'inl_{key}_pct']):.3f} %, "
                        f"gain {float(figures[f'gain_{key}']):.4f}")
    axis.axhline(0, color="gray", lw=0.5)
    axis.set_xlabel("integrating-node swing from the sampled level (V)")
    axis.set_ylabel("residual from best line (% of output swing)")
    axis.legend(fontsize=7)
    axis.grid(lw=0.3)
    save(figure, path, title)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python doc/plots.py RUNS OUT")
    runs, out = sys.argv[1:]
    os.makedirs(out, exist_ok=True)
    tree = commit(runs)

    column_out = os.path.join(runs, "column")
    data, corner = run_folder(column_out, "column", "column.dat")
    table = read_wrdata(data, COLUMN_NAMES)
    source = core_source(column_out)
    name = f"column bench, {corner}, commit {tree}, {source}"
    calibration(table, os.path.join(out, "column_calibration.png"),
                f"Calibration from enable to ready ({name})")
    row_read(table, os.path.join(out, "column_row_read.png"),
             f"Row read of both junctions, dark then lit ({name})")

    linearity_out = os.path.join(runs, "linearity")
    data, corner = run_folder(linearity_out, "linearity", "linearity.dat")
    name = f"linearity bench, {corner}, commit {tree}, {core_source(linearity_out)}"
    linearity(data, os.path.join(out, "linearity.png"), f"Nonlinearity of each junction ({name})")


if __name__ == "__main__":
    main()
