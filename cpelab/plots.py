"""Plot helpers (matplotlib, headless) a designer would read: every plot has a grid, axis labels
with units, a legend when it shows more than one thing, and the spec limits drawn in.

    figure(...), save(fig, path)                      the raw pair (any plot)
    bode(path, curves, band=, limits=, ideal=)        |Z| and phase; ideal CPE line; limit band
    phase_envelope(path, groups, band=, limits=)      min/max envelope of phase per group (bias)
    mc_hist(path, panels, title=)                     histograms with nominal and mean marked
    twin(path, x, y, y2, ...)                         one quantity with a second one on a right axis
"""
import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def figure(*args, **kw):
    return plt.subplots(*args, **kw)


def save(fig, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)
    return path


def _band(ax, band, limits, label):
    if band and limits:
        ax.fill_between([band[0], band[1]], limits[0], limits[1], alpha=0.18, color="g", label=label)
        for v in limits:
            ax.hlines(v, band[0], band[1], colors="g", lw=0.8)


def bode(path, curves, band=None, limits=None, ideal=None, limit_label="phase limits",
         title=None, phase_ylim=(-70, -20)):
    """curves: [(label, f, z)] with z complex impedance (ohm); both tuning ends are two curves.
    ideal: (label, f, z_ideal) drawn dashed black (e.g. the ideal CPE 1/(Ca (jw)^alpha)).
    band (f_lo, f_hi) and limits (phase_lo, phase_hi): the spec band, shaded on the phase plot."""
    fig, (a1, a2) = figure(2, 1, figsize=(7, 6.5), sharex=True)
    for lab, f, z in curves:
        z = np.asarray(z)
        a1.loglog(f, np.abs(z), label=lab)
        a2.semilogx(f, np.degrees(np.angle(z)), label=lab)
    if ideal is not None:
        lab, f, z = ideal
        a1.loglog(f, np.abs(z), "k--", lw=1, label=lab)
        a2.semilogx(f, np.degrees(np.angle(z)), "k--", lw=1, label=lab)
    _band(a2, band, limits, limit_label)
    a1.set_ylabel("|Z| (ohm)")
    a2.set_ylabel("phase (deg)")
    a2.set_xlabel("f (Hz)")
    if phase_ylim:
        a2.set_ylim(*phase_ylim)
    for a in (a1, a2):
        a.grid(True, which="both", alpha=0.3)
    a1.legend(fontsize=8)
    a2.legend(fontsize=8, loc="lower left")
    if title:
        a1.set_title(title)
    return save(fig, path)


def phase_envelope(path, groups, band=None, limits=None, limit_label="phase limits", title=None,
                   ylim=(-60, -30)):
    """groups: {label: [(f, phase_deg), ...]} (e.g. one group per bias, one curve per corner); each
    group is drawn as its min..max envelope over the curves (interpolated on the first f axis)."""
    fig, ax = figure(figsize=(7, 4.5))
    for i, (lab, curves) in enumerate(groups.items()):
        f0 = np.asarray(curves[0][0])
        ph = np.array([np.interp(np.log10(f0), np.log10(np.asarray(f)), np.asarray(p)) for f, p in curves])
        ax.fill_between(f0, ph.min(0), ph.max(0), alpha=0.35, color=f"C{i}",
                        label=f"{lab}: min..max over {len(curves)} conditions")
        ax.semilogx(f0, ph.min(0), color=f"C{i}", lw=0.8)
        ax.semilogx(f0, ph.max(0), color=f"C{i}", lw=0.8)
    _band(ax, band, limits, limit_label)
    ax.set_xscale("log")
    ax.set_xlabel("f (Hz)")
    ax.set_ylabel("phase (deg)")
    if ylim:
        ax.set_ylim(*ylim)
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    if title:
        ax.set_title(title)
    return save(fig, path)


def mc_hist(path, panels, title=None, bins=12):
    """panels: [(xlabel, series, nominal)] where series is an array or {label: array} (e.g. the
    per-sample min and max in-band phase, or one 'worst phase' array); nominal may be None.
    Each panel marks the nominal (black dashed) and the mean of each series (coloured dotted)."""
    fig, axes = figure(1, len(panels), figsize=(4.2 * len(panels), 3.6))
    axes = np.atleast_1d(axes)
    for ax, (xl, series, nominal) in zip(axes, panels):
        ser = series if isinstance(series, dict) else {xl: series}
        for i, (lab, v) in enumerate(ser.items()):
            v = np.asarray(v, dtype=float)
            ax.hist(v, bins=bins, alpha=0.6, color=f"C{i}", label=f"{lab} (n={v.size})")
            ax.axvline(v.mean(), color=f"C{i}", ls=":", lw=1.5, label=f"mean {v.mean():.4g}")
        if nominal is not None:
            ax.axvline(nominal, color="k", ls="--", lw=1.2, label=f"nominal {nominal:.4g}")
        ax.set_xlabel(xl)
        ax.set_ylabel("samples")
        ax.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(5))
        ax.ticklabel_format(axis="x", useOffset=False)
        ax.grid(True, alpha=0.3)
        ax.legend(fontsize=7)
    if title:
        axes[0].set_title(title, fontsize=9)
    return save(fig, path)


def twin(path, x, y, y2, xlabel, ylabel, y2label, title=None, y3=None, y3label=None):
    """y(x) on the left axis, y2(x) on a right axis (e.g. Ca vs bulk source voltage with the p-well
    voltage); optional y3 on the right axis too (e.g. a second right-hand quantity)."""
    fig, ax = figure(figsize=(6.5, 4))
    ax.plot(x, y, "o-", color="C0", label=ylabel)
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel, color="C0")
    ax.grid(True, alpha=0.3)
    ax2 = ax.twinx()
    ax2.plot(x, y2, "s--", color="C1", label=y2label)
    ax2.set_ylabel(y2label if y3 is None else f"{y2label} / {y3label}", color="C1")
    lines = ax.get_lines() + ax2.get_lines()
    if y3 is not None:
        ax2.plot(x, y3, "^:", color="C2", label=y3label)
        lines = ax.get_lines() + ax2.get_lines()
    ax.legend(lines, [ln.get_label() for ln in lines], fontsize=8, loc="best")
    if title:
        ax.set_title(title)
    return save(fig, path)
