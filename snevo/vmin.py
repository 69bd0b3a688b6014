"""Vdd(min) of esilro_core at one corner, by bisection on the sign of the envelope growth rate.

Every step runs in one ngspice session (alterparam and reset), so the models load once a corner. A step oscillates
when its fitted growth rate is positive, or when its envelope has already saturated above three times the kick.
The startup bench's 50 mV floor is not used, because near Vdd(min) a sustained oscillation is small.
Run by the sign-off as the vmin bench's command, or alone with --corner for design work.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

from . import bench, corners, growth, models, record

# BISECTION, a fixed count of steps
LOW_MV = 10.0
HIGH_MV = 200.0
STEPS = 8
STEP_MINUTES = 20

WINDOWS = ("kick_end_ns", "kick_from_ns", "kick_to_ns", "prior_from_us", "late_from_us", "settle")


class VminError(RuntimeError):
    """A bracket that does not hold, a failed step, or inputs that cannot be read."""


def windows(deck_text):
    """The fitting windows that snevo.netlist wrote into the deck's third line, in seconds, and the settle tolerance."""
    line = re.search(r"(?m)^\* windows: (.*)$", deck_text)
    found = dict(re.findall(r"(\w+)=(\S+)", line[1])) if line else {}
    if missing := [name for name in WINDOWS if name not in found]:
        raise VminError(f"the vmin deck names no {', '.join(missing)} in its windows line; rebuild it with make netlist")
    scale = {"ns": 1e-9, "us": 1e-6}
    try:
        values = {name: float(found[name]) for name in WINDOWS}
    except ValueError as error:
        raise VminError(f"the vmin deck's windows line cannot be read: {error}") from None
    if unusable := [name for name, value in values.items() if not math.isfinite(value) or value < 0]:
        raise VminError(f"the vmin deck's windows line cannot be read: {', '.join(unusable)} is not a time or tolerance")
    # The settle tolerance is a share and keeps its value
    return {name: value * scale.get(name[-2:], 1) for name, value in values.items()}


def bisect(oscillates, low=LOW_MV, high=HIGH_MV, steps=STEPS):
    """The middle of the last bracket after a fixed count of halvings, and that bracket; both ends are checked first."""
    if not oscillates(high):
        raise VminError(f"the bracket does not hold: {high:g} mV does not oscillate")
    if oscillates(low):
        raise VminError(f"the bracket does not hold: {low:g} mV oscillates")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if oscillates(middle):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high), (low, high)


class Session:
    """One ngspice process in pipe mode, holding the circuit; each step alters vdd, resets and runs."""

    def __init__(self, deck_text, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.windows = windows(deck_text)
        self.count = 0
        (self.folder / ".spiceinit").write_text("\n".join(models.SETTINGS) + "\n")
        (self.folder / "session.sp").write_text(deck_text.rstrip() + "\n.end\n")
        self.log = open(self.folder / "session.log", "w")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder), OMP_NUM_THREADS="1")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "session.sp"], cwd=self.folder, env=environment, text=True,
                                            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, bufsize=1)
        except FileNotFoundError:
            raise VminError("ngspice is not on the PATH") from None
        self.send([], "loaded")

    def send(self, lines, marker):
        """Send commands and read until ngspice echoes the marker; any error in between fails."""
        marker = f"vmin_{marker}_done"
        timer = threading.Timer(STEP_MINUTES * 60, self.process.kill)
        timer.start()
        text = []
        try:
            self.process.stdin.write("\n".join([*lines, f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
            while (line := self.process.stdout.readline()) and line.strip() != marker:
                text.append(line)
        except BrokenPipeError:
            line = ""
        finally:
            timer.cancel()
        text = "".join(text)
        self.log.write(text)
        self.log.flush()
        if not line:
            raise VminError(f"ngspice ended before {marker}; see {self.folder / 'session.log'}")
        if re.search(r"(?im)^\s*(ngspice \d+ -> )?(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such vector", text):
            raise VminError(f"ngspice failed at {marker}; see {self.folder / 'session.log'}")
        return text

    def step(self, vdd_mv):
        """The growth fit of one transient at a supply, from its own raw file."""
        self.count += 1
        raw = f"step_{self.count:02d}.raw"
        self.send([f"alterparam vdd={vdd_mv * 1e-3:.9g}", "reset", "run", "let vdiff = v(g1) - v(g2)",
                   f"write {raw} vdiff", "destroy all"], f"step_{self.count}")
        windows = self.windows
        try:
            return growth.analyse(*growth.read_raw(self.folder / raw), windows["kick_end_ns"], windows["late_from_us"],
                                  windows["prior_from_us"], (windows["kick_from_ns"], windows["kick_to_ns"]), windows["settle"])
        except growth.GrowthError as error:
            raise VminError(f"step {self.count} at {vdd_mv:.4g} mV: {error}") from None

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
        self.log.close()


def session_deck(deck_path, header, core=None):
    """The vmin deck with the models' lines before it and, if given, another core netlist in its place."""
    return "* vmin session\n" + "\n".join(header) + "\n" + bench.body(deck_path, core)


def prediction(sizing_path, name, process, temp):
    """The sizing library's Vdd(min) for a corner, in mV: at one of the search's corners by its name, else at the
    record's temperature only."""
    try:
        sizing = record.load(sizing_path)
    except record.RecordError as error:
        raise VminError(str(error)) from None
    searched = sizing.get("search", {}).get("corners", {})
    try:
        if name in searched and name in corners.BY_NAME:
            entry, made_at = searched[name], corners.BY_NAME[name].temp
        else:
            entry, made_at = sizing["corners"][process], sizing["target"]["temperature_c"]
        value = float(entry["vdd_min_c7_mv"])
    except (ValueError, KeyError, TypeError) as error:
        raise VminError(f"{sizing_path} holds no (C7) prediction for corner {name!r}: {error}") from None
    if abs(float(temp) - made_at) > 1e-6:
        raise VminError(f"the sizing record predicts {name} at {made_at:g} C, not at {temp} C")
    return value


def measure(session, steps=STEPS, report=print):
    """Bisection on one session, printing a line a step."""

    def oscillates(vdd_mv):
        found = session.step(vdd_mv)
        sigma = "none" if found.sigma is None else f"{found.sigma * 1e-6:.4g}/us"
        report(f"step {session.count}: {vdd_mv:.4f} mV {found.verdict}, sigma {sigma} over {found.peaks} peaks")
        return found.oscillates

    return bisect(oscillates, steps=steps)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="the chip's vmin.sp, written by snevo.netlist")
    parser.add_argument("sizing", help="the chip's sizing.json, for the prediction")
    parser.add_argument("--corner", help="run alone at tt, ss or ff, outside the sign-off")
    parser.add_argument("--core", help="an extracted esilro_core netlist in place of the schematic, with --corner")
    parser.add_argument("--folder", help="the run folder, with --corner")
    args = parser.parse_args(argv)
    try:
        if args.corner:
            corner = corners.chosen(args.corner)[0]
            name, process, temp = corner.name, corner.process, corner.temp
            folder = Path(args.folder or f"build/work/vmin_{args.corner}")
            header, core = models.header(corner, HIGH_MV * 1e-3), args.core
        else:
            names = ("SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
            if missing := [name for name in names if not os.environ.get(name)]:
                raise VminError(f"{', '.join(missing)} not set: run from the sign-off, or give --corner")
            process, temp, folder = (os.environ[name] for name in names[:3])
            name = os.environ["SIGNOFF_CORNER"]
            header, core = [f".include {os.environ['SIGNOFF_HEADER']}"], os.environ["SIGNOFF_NETLIST"]
        predicted = prediction(args.sizing, name, process, temp)
        session = Session(session_deck(args.deck, header, core), folder)
        try:
            vmin, bracket = measure(session)
        finally:
            session.close()
    except (VminError, corners.CornerError, models.ModelError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"bracket {bracket[0]:.4f} mV to {bracket[1]:.4f} mV after {session.count} runs")
    print(f"vmin_mv = {vmin:.4f}")
    print(f"predicted_mv = {predicted:.4f}")
    print(f"error_pct = {100 * (predicted - vmin) / vmin:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
