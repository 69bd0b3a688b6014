"""The corners of the sizing search: process, resistor and capacitor variants and temperature, all at 100 mV.

The names are those of the sign-off's [[corner]] entries and of the batch reports, so they stay as they are.
"""

import dataclasses

PROCESSES = ("tt", "ss", "ff")
VARIANTS = ("typical", "high", "low")
VDD = 0.1


class CornerError(ValueError):
    """A corner that the kit's library cannot compose, or a name that is not in the set."""


@dataclasses.dataclass(frozen=True)
class Corner:
    """Devices at process, resistors and capacitors at res and cap, at temp in C."""
    name: str
    process: str
    res: str = "typical"
    cap: str = "typical"
    temp: float = 27
    vdd: float = VDD

    def __post_init__(self):
        if self.process not in PROCESSES:
            raise CornerError(f"corner {self.name}: process {self.process!r} is not one of {', '.join(PROCESSES)}")
        for part in ("res", "cap"):
            if getattr(self, part) not in VARIANTS:
                raise CornerError(f"corner {self.name}: {part} {getattr(self, part)!r} is not one of {', '.join(VARIANTS)}")
        # The kit's rescap files move resistors and capacitors together, as the sign-off requires.
        if (self.res == "typical") != (self.cap == "typical"):
            raise CornerError(f"corner {self.name}: res and cap are both typical or both high or low, "
                              f"not res {self.res} with cap {self.cap}")
        if isinstance(self.temp, bool) or not isinstance(self.temp, (int, float)):
            raise CornerError(f"corner {self.name}: temp {self.temp!r} is not a number")


# THE SEARCH'S CORNERS
SEARCH = (
    Corner("tt", "tt"),
    Corner("ss", "ss"),
    Corner("ff", "ff"),
    Corner("ss_high", "ss", "high", "high"),
    Corner("ss_low", "ss", "low", "low"),
    Corner("ff_high", "ff", "high", "high"),
    Corner("ff_low", "ff", "low", "low"),
    Corner("ss_cold_high", "ss", "high", "high", -40),
    Corner("ff_hot_high", "ff", "high", "high", 85),
)

# THE CROSSINGS STUDY, the search's corners and the cases that the plan's review named beside them
STUDY = SEARCH + (
    Corner("ss_cold", "ss", temp=-40),
    Corner("ff_hot_high_60mv", "ff", "high", "high", 85, 0.06),
    Corner("tt_hot_high", "tt", "high", "high", 85),
    Corner("ss_hot_high", "ss", "high", "high", 85),
)
BY_NAME = {corner.name: corner for corner in STUDY}


def chosen(names):
    """The corners of a comma-separated list or a list of names, in its order."""
    if isinstance(names, str):
        names = [name.strip() for name in names.split(",")]
    if not names or "" in names:
        raise CornerError(f"the corner list {names!r} is empty or has an empty name")
    if unknown := [name for name in names if name not in BY_NAME]:
        raise CornerError(f"no corner {', '.join(unknown)} in the set: {', '.join(BY_NAME)}")
    if len(set(names)) != len(names):
        raise CornerError(f"the corner list {', '.join(names)} names a corner twice")
    return [BY_NAME[name] for name in names]
