"""The sizing budget as the block command prints it."""

from phalatch.sizing import phases


def budget_table(budgets):
    rows = [
        ("delay at 1 mV, ps", lambda b: b.delay * 1e12, "{:.0f}"),
        ("delay, tail L doubled, ps", lambda b: b.delay_tail_doubled * 1e12, "{:.0f}"),
        ("energy, fJ", lambda b: b.energy * 1e15, "{:.0f}"),
        ("offset sigma, mV", lambda b: b.offset_sigma * 1e3, "{:.2f}"),
        *[(f"  from {name}, mV", (lambda key: lambda b: b.offset[key] * 1e3)(name), "{:.2f}")
          for name in next(iter(budgets.values())).offset],
        ("amplification gain", lambda b: b.gain, "{:.1f}"),
        ("t_amp, ps", lambda b: b.t_amp * 1e12, "{:.0f}"),
        ("regeneration tau, ps", lambda b: b.tau * 1e12, "{:.1f}"),
        ("C_A, fF", lambda b: b.c_a * 1e15, "{:.1f}"),
        ("reset tau, ps", lambda b: b.reset_tau * 1e12, "{:.1f}"),
        ("reset residual, mV", lambda b: b.residual * 1e3, "{:.2g}"),
        ("memory at the input, uV", lambda b: b.memory * 1e6, "{:.2g}"),
        ("losing output's peak, VDD", lambda b: b.loser_peak, "{:.2f}"),
        ("trip point from wiring, mV", lambda b: b.systematic * 1e3, "{:+.3f}"),
    ]
    lines = _rows(rows, budgets)
    worst = phases.verdict(budgets)
    lines.append("slowest corner of each phase: " + ", ".join(
        f"{phase} {item.corner}" for phase, item in worst.items()))
    return "\n".join(lines)


def figures_table(figures):
    """The 9T search's figures at every corner."""
    first = next(iter(figures.values()))
    rows = [
        ("delay at 1 mV, ps", lambda f: f.delay * 1e12, "{:.0f}"),
        ("delay, tail L doubled, ps", lambda f: f.delay_tail_doubled * 1e12, "{:.0f}"),
        ("energy, fJ", lambda f: f.energy * 1e15, "{:.0f}"),
        ("offset sigma, mV", lambda f: f.offset_sigma * 1e3, "{:.2f}"),
        *[(f"  from {name}, mV", (lambda key: lambda f: f.offset[key] * 1e3)(name), "{:.2f}")
          for name in first.offset],
        ("trip point from wiring, mV", lambda f: f.systematic * 1e3, "{:+.3f}"),
        ("gain of A minus A' at the edge", lambda f: f.gain, "{:.2f}"),
        ("t_amp, ps", lambda f: f.t_amp * 1e12, "{:.0f}"),
        ("regeneration tau, ps", lambda f: f.tau * 1e12, "{:.1f}"),
        ("C_A at the metastable level, fF", lambda f: f.c_a * 1e15, "{:.1f}"),
        ("reset residual, mV", lambda f: f.residual * 1e3, "{:+.4f}"),
        ("memory at the input, mV", lambda f: f.memory * 1e3, "{:.4f}"),
        ("metastable A, VDD", lambda f: f.metastable / f.vdd, "{:.3f}"),
        ("outputs there, VDD", lambda f: f.outputs, "{:.3f}"),
        ("losing output's peak, VDD", lambda f: f.loser_peak, "{:.3f}"),
    ]
    return "\n".join(_rows(rows, figures))


def _rows(rows, by_corner):
    """A header of corners and one line a figure, each value right-aligned under its corner."""
    corners = list(by_corner)
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{'budget':<{width}} " + " ".join(f"{corner:>8}" for corner in corners)]
    for name, figure, form in rows:
        lines.append(f"{name:<{width}} " + " ".join(f"{form.format(figure(by_corner[c])):>8}" for c in corners))
    return lines
