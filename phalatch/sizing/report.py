"""The sizing budget as the block command prints it."""

from phalatch.sizing import phases


def budget_table(budgets):
    corners = list(budgets)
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
    ]
    width = max(len(name) for name, _, _ in rows)
    lines = [f"{'budget':<{width}} " + " ".join(f"{corner:>8}" for corner in corners)]
    for name, figure, form in rows:
        lines.append(f"{name:<{width}} " + " ".join(f"{form.format(figure(budgets[c])):>8}" for c in corners))
    worst = phases.verdict(budgets)
    lines.append("slowest corner of each phase: " + ", ".join(
        f"{phase} {item.corner}" for phase, item in worst.items()))
    return "\n".join(lines)
