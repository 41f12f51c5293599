"""The macro's two modes, chosen at integration by the output match.

Everything but the output network is shared. A mode names its match, the output power that its figures are taken
at and the quiescent current that the trim aims at. The cells' current scales with IREF, the reference current into
the IREF pin, so a mode's IREF is the specification's 100 uA scaled by its quiescent current over 6 mA, which keeps
the trim DAC's midscale on the mode's target. Each mode has its file, spice/mode_NAME.spice, with its pa_frame and
the same IREF as pa_iref for the decks; tests/test_modes.py compares the two.
"""
import re
from dataclasses import dataclass

NOMINAL_IREF_A = 100e-6
NOMINAL_IQ_MA = 6.0


class ModeError(ValueError):
    pass


@dataclass(frozen=True)
class Mode:
    name: str
    match: str
    target_dbm: float          # output power of the mode's efficiency, supply and HD3 figures
    iq_ma: float               # quiescent current of both cells after trim

    @property
    def iref_a(self):
        return NOMINAL_IREF_A * self.iq_ma / NOMINAL_IQ_MA


MODES = {
    "8dbm": Mode("8dbm", "pa_match", 8.0, 6.0),
    "5dbm": Mode("5dbm", "pa_match_5dbm", 5.0, 3.5),
}
MAIN = MODES["8dbm"]


def by_name(name):
    if name not in MODES:
        raise ModeError(f"unknown mode {name!r}; the modes are {', '.join(MODES)}")
    return MODES[name]


def from_header(header):
    """The mode of a signoff run, from the one mode file that its header includes (spice/mode_NAME.spice)."""
    found = re.findall(r'(?im)^\s*\.include\s+"?[^"\s]*\bmode_(\w+)\.spice"?\s*$', header)
    if len(found) != 1:
        raise ModeError(f"the header includes {len(found)} mode files (spice/mode_NAME.spice) in place of one")
    return by_name(found[0])
