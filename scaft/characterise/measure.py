from dataclasses import dataclass

from .conditions import SLEW_HIGH, SLEW_LOW
from .plan import EDGES, when
from .spice import SETTLED_SHARE, CharacteriseError


@dataclass(frozen=True)
class Measured:
    """One transition: delay and slew (ns) of each output that moved, the internal energy of the change (pJ,
    less the energy stored in the loads) and the charge that the switching input's driver gave (pC)."""
    delay: dict
    slew: dict
    energy: float
    input_charge: float

    def share(self):
        """The internal energy put on each output that moved; an input change that moves none keeps it whole."""
        return self.energy / max(len(self.delay), 1)


def delivered(values, at, source, window):
    """Charge (C) that a source gave the circuit over the window, less its settled current over the same time."""
    return -(values[f"q{at}_{source}"] - values[f"i{at}_{source}"] * window)


class Miss(Exception):
    """An arc that ran but whose output did not settle or did not span the slew thresholds: a property of the cell."""


def describe(deck, at):
    t = deck.transitions[at]
    return (f"{deck.cell} at {deck.corner.name}: {t.pin} {EDGES[t.edge]} with {when(t.side) or 'no side input'}, "
            f"{t.slew:g} ns, {t.load:g} pF")


def transition(deck, at, values):
    """The figures of one transition; Miss where an output that should move does not settle or does not cross."""
    t, vdd = deck.transitions[at], deck.corner.vdd
    delay, slew = {}, {}
    for pin, level in t.moved:
        node = deck.node(pin)
        moved = values[f"h{at}_{node}"] - values[f"m{at}_{node}"]
        if moved >= SETTLED_SHARE * vdd:
            raise Miss(f"{describe(deck, at)}: {pin} {EDGES[level]} does not settle, it moves by {moved * 1e3:.1f} mV over "
                       f"the last fifth of its window and ends at {values[f'v{at}_{node}']:.4g} V")
        if not values[f"c{at}_{node}"]:
            low, high = values[f"b{at}_{node}"], values[f"a{at}_{node}"]
            raise Miss(f"{describe(deck, at)}: {pin} {EDGES[level]} does not cross {SLEW_LOW:.0%} and {SLEW_HIGH:.0%} of VDD, "
                       f"it stays between {low:.4g} V and {high:.4g} V ({low / vdd:.1%} to {high / vdd:.1%} of VDD)")
        delay[pin] = values[f"d{at}_{node}"] * 1e9
        slew[pin] = values[f"s{at}_{node}"] * 1e9
        if slew[pin] <= 0:
            raise CharacteriseError(f"{deck.path}: transition {at} gives {pin} a slew of {slew[pin]:.4g} ns")
    window = (t.end - t.start) * 1e-9
    supply = delivered(values, at, "vvdd", window)
    ground = -delivered(values, at, "vvss", window)
    # Each load's charge is summed over the same steps as the supplies' and taken off in place of C VDD, so
    # that the error of the sum on the load's large current cancels and only the cell's own charge is left.
    loads = sum(abs(values[f"l{at}_{deck.node(pin)}"]) for pin, _ in t.moved)
    # The mean of what the supply gave and what ground took back is the same on a rising and a falling output.
    energy = vdd * (supply + ground - loads) / 2 * 1e12
    return Measured(delay, slew, energy, delivered(values, at, deck.source(t.pin), window) * 1e12)


def leakage(values, at):
    """Power (pW) that every source gives the cell in one input state, from an operating point."""
    return values[f"p{at}"] * 1e12
