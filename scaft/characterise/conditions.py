import os
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "scaft_hv"
SUPPLIES = {"VDD": "primary_power", "VSS": "primary_ground"}


# thresholds as shares of the swing
DELAY_SHARE = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8


@dataclass(frozen=True)
class Grid:
    """Table indices (input slew in ns, load in pF) and the (slew, load) index pairs where side states are screened."""
    slews: tuple
    loads: tuple
    screen: tuple
    middle: tuple

    def points(self):
        return [(slew, load) for slew in self.slews for load in self.loads]


GRID = Grid(slews=(0.02, 0.06, 0.15, 0.35, 0.7, 1.4, 2.5), loads=(0.001, 0.005, 0.012, 0.025, 0.05, 0.1, 0.2),
            screen=((0, 0), (3, 3), (6, 6), (6, 0), (0, 6)), middle=(3, 3))


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float

    @property
    def stem(self):
        volts = f"{self.vdd:.2f}".replace(".", "p")
        temp = f"m{-self.temp:g}" if self.temp < 0 else f"{self.temp:g}"
        return f"{LIBRARY}_{self.name}_{volts}V_{temp}C"

    @property
    def models(self):
        return Path(pdk_root(), "ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib")


CORNERS = {
    "typ": Corner("typ", "mos_tt", 3.30, 25),
    "slow": Corner("slow", "mos_ss", 3.00, 125),
}


def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def jobs():
    """Workers in the pool: SCAFT_JOBS if set, else every core that this process may run on."""
    given = os.environ.get("SCAFT_JOBS", "").strip()
    if given:
        if not given.isdigit() or int(given) < 1:
            raise ValueError(f"SCAFT_JOBS={given!r} is not a positive whole number")
        return int(given)
    return len(os.sched_getaffinity(0)) or 1
