"""Production trim on transistors"""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from keelmix import figures, record, script, spice, tone, trim  # noqa: E402
from keelmix.grid import IF, IMAGE, LO_SETTLE, RF_TONES, TX_SETTLE, WANTED, WINDOW  # noqa: E402

EDGE = 0.2e-9
SWITCH = 0.1e-9
# transmit runs change mode at the start, so their window also waits for the LO chain
TX_WAIT = max(TX_SETTLE, LO_SETTLE)
RUN = LO_SETTLE + WINDOW + 0.5e-9
TX_RUN = SWITCH + EDGE + TX_WAIT + WINDOW + 0.5e-9
SEARCH_TEMP = 27
SEARCH_VDD = 1.2


def deck(path, header, netlist, overrides):
    """Write a macro deck; every deck holds the same devices in the same order."""
    lines = [
        "* keelmix trim run",
        f".include {header}",
        *overrides,
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'keelmix.sp'}",
        f".include {ROOT / 'benches' / 'macro_bench.inc'}",
        ".param t_switch=1",
        ".options method=gear reltol=1e-3",
        ".ic v(xdut.ci_p)={vdd} v(xdut.ci_n)={vdd-0.4} v(xdut.cq_p)={vdd-0.4} v(xdut.cq_n)={vdd}",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def probe_device(netlist):
    """Path of the first NMOS under rx_amp, whose threshold shift marks the draw."""
    text = Path(netlist).read_text()
    bodies = {match.group(1).lower(): match.group(2) for match in
              re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)}
    path, cell = ["xdut", "xrx"], "rx_amp"
    while cell in bodies:
        nested = []
        for fields in (line.split() for line in bodies[cell].splitlines()):
            if not fields or fields[0][:1].lower() != "x":
                continue
            model = next(field for field in reversed(fields) if "=" not in field).lower()
            if model == "sg13_lv_nmos":
                return "@n." + ".".join(path + [fields[0].lower()]) + ".nsg13_lv_nmos[delvto]"
            if model in bodies:
                nested.append((fields[0].lower(), model))
        if not nested:
            break
        path.append(nested[0][0])
        cell = nested[0][1]
    raise spice.SpiceError("no sg13_lv_nmos found under rx_amp")


class Bench:
    def __init__(self, folder, session, probe):
        self.folder = folder
        self.session = session
        self.probe = probe
        self.count = 0

    def draw(self):
        line = self.session.command(f"print {self.probe}")[-1]
        return float(line.split("=")[1])

    def run(self, difference, frequency, transmit=False):
        """One transient at a code; returns the record and its steady window."""
        trim_i, trim_q = trim.codes(difference)
        for bit in range(6):
            self.session.command(f"alterparam bi{bit}={(trim_i >> bit) & 1}")
            self.session.command(f"alterparam bq{bit}={(trim_q >> bit) & 1}")
        self.session.command(f"alterparam frf={frequency}")
        self.session.command(f"alterparam t_switch={SWITCH if transmit else 1}")
        self.session.command("reset")
        stop = TX_RUN if transmit else RUN
        self.session.command(f"tran 2p {stop} 0 4p")
        self.count += 1
        name = self.folder / f"run{self.count}.dat"
        self.session.command("let rx = v(rxif_p) - v(rxif_n)")
        self.session.command("let rf = v(rf_p) - v(rf_n)")
        self.session.command("let rf_env = v(rf_env)")
        self.session.command("let tx_env = v(tx_env)")
        self.session.command(f"wrdata {name} rx rf rf_env tx_env")
        time, (rx, rf, rf_env, tx_env) = record.read(name, ["rx", "rf", "rf_env", "tx_env"])
        states = (0, 1) if transmit else (1, 0)
        settle = TX_WAIT if transmit else LO_SETTLE
        start, _ = tone.steady_window(time, [rf_env, tx_env], WINDOW, settle, states)
        return time, rx, rf, start

    def rx_phasor(self, difference, frequency):
        time, rx, _, start = self.run(difference, frequency)
        return tone.phasor(time, rx, IF, start, WINDOW)

    def tx_sidebands(self, difference):
        time, _, rf, start = self.run(difference, WANTED, transmit=True)
        upper = tone.amplitude(time, rf, WANTED, start, WINDOW, [IMAGE, *RF_TONES])
        lower = tone.amplitude(time, rf, IMAGE, start, WINDOW, [WANTED, *RF_TONES])
        return upper, lower


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    search_deck = folder / "search.sp"
    hold_deck = folder / "hold.sp"
    deck(search_deck, header, netlist, [f".temp {SEARCH_TEMP}", f".param vdd={SEARCH_VDD}"])
    deck(hold_deck, header, netlist, [])

    session = spice.Session(log=spice.log_stream(folder / "ngspice.log"))
    bench = Bench(folder, session, probe_device(netlist))

    # search at 27 C and 1.2 V, image tone only
    spice.echo(f"trim: search at {SEARCH_TEMP} C, {SEARCH_VDD} V, corner {corner}")
    session.load(search_deck)
    search_draw = bench.draw()
    best = trim.search(lambda code: bench.rx_phasor(code, IMAGE), report=spice.echo)
    if bench.draw() != search_draw:
        raise spice.SpiceError("the mismatch draw changed during the search")
    spice.echo(f"trim: code {best:+d}, fuse word {trim.fuse_word(best):#05x}")

    # hold the code at the corner
    spice.echo(f"trim: hold at {os.environ.get('SIGNOFF_TEMP')} C, {os.environ.get('SIGNOFF_VDD')} V")
    session.load(hold_deck)
    hold_draw = bench.draw()
    spice.echo(f"trim: probe threshold shift {search_draw:.6e} V in search, {hold_draw:.6e} V in hold")
    if hold_draw != search_draw:
        raise spice.SpiceError("search and hold decks drew different mismatch")
    wanted = abs(bench.rx_phasor(best, WANTED))
    image = abs(bench.rx_phasor(best, IMAGE))
    upper, lower = bench.tx_sidebands(best)

    print(f"fuse_word = {trim.fuse_word(best)}")
    print(f"rx_irr_db = {figures.ratio_db(wanted, image):.3f}")
    print(f"tx_ssb_dbc = {figures.ratio_db(upper, lower):.3f}")


if __name__ == "__main__":
    script.run(main, "trim", (KeyError, spice.SpiceError, trim.TrimError))
