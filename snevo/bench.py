"""Runs the project's decks outside the sign-off, for design work and tests, with the same models."""

import argparse
import re
from pathlib import Path

from . import corners, models, startup_post

ROOT = Path(__file__).resolve().parent.parent


def body(deck_path, core=None):
    """A deck without its title, with $ROOT filled in, and another core netlist in place of the schematic if given."""
    text = Path(deck_path).read_text().replace("$ROOT", str(ROOT))
    if core:
        text, count = re.subn(r"(?m)^\.include \S*/esilro_core\.spice$", f".include {Path(core).resolve()}", text)
        if count != 1:
            raise models.ModelError(f"{deck_path} does not include the esilro_core schematic once")
    return text.split("\n", 1)[1]


def values(text):
    """{name: value} of every 'name = number' line."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?\d[\d.eE+-]*)\s", text + "\n"):
        found[match[1].lower()] = float(match[2])
    return found


def startup(deck_path, corner, vdd, folder, temp=None, seed=None, core=None, kick_ua=None, staged=True):
    """Figures of one startup run, the post script's included; kick_ua replaces the bench's kick for studies.

    corner is a process name at temp (27 C if none) or a Corner, which brings its own temperature, res and cap.
    staged=False runs a one-stage deck, which only the bench comparison writes.
    """
    folder = Path(folder)
    # A deck holds its own vdd for the sign-off, which appends the corner's after it; so does this.
    extra = f"\n.param vdd={vdd}" + (f"\n.param kick_ua={kick_ua}" if kick_ua is not None else "")
    text = models.run(body(deck_path, core) + extra, corner, vdd, folder, name="startup", temp=temp, seed=seed)
    (folder / "run.log").write_text(text)
    found = values(text)
    found.update(startup_post.figures(startup_post.read(text, staged), folder / startup_post.RAW))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help=f"one of {', '.join(corners.BY_NAME)}")
    parser.add_argument("--vdd", type=float, default=0.1)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--core", help="an extracted esilro_core netlist in place of the schematic")
    parser.add_argument("--kick-ua", type=float, help="another kick than the bench's, for studies")
    args = parser.parse_args(argv)
    corner = corners.chosen([args.corner])[0]
    found = startup(args.deck, corner, args.vdd, args.folder, core=args.core, kick_ua=args.kick_ua)
    for name in ("osc", "swing_mv", "freq_mhz", "t90_us", "idd_ua", "growth_ns", "kick_mv", "first_swing_mv"):
        print(f"{name} = {found[name]:.5g}" if name in found else f"{name} = none")


if __name__ == "__main__":
    main()
