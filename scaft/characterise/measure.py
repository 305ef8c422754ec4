from dataclasses import dataclass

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


def transition(deck, at, values):
    t, vdd = deck.transitions[at], deck.corner.vdd
    delay, slew = {}, {}
    for pin, level in t.moved:
        node = deck.node(pin)
        settled = values[f"v{at}_{node}"]
        if abs(settled - level * vdd) > SETTLED_SHARE * vdd:
            raise CharacteriseError(f"{deck.path}: {pin} stands at {settled:.4g} V at the end of transition {at}, "
                                    f"short of {level * vdd:g} V; the window is too short or the cell does not switch")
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
