"""What every deck of the Liberty check shares (kompa/signoff/libcheck.py): the deck's head (the
kit's models of the corner's section, the extracted cell, the supplies, one instance), linear
ramps, and reading the values a deck echoes.  The conventions are the Liberty header's, read here
from the library's own attributes, not from the characterizer: delays 50 % -> 50 %, transitions
20 % -> 80 % of the output swing, input slews given as 20-80 % times of linear ramps (the full ramp
is slew / 0.6), capacitance in pF, energy in pJ, leakage in nW.

Nothing here imports the characterizer (kompa.char) or its benches (kompa.bench)."""
import re

from kompa import tech
from kompa.errors import KompaError
from kompa.verify import ngspice

SLEW_FRACTION = 0.6          # a 20-80 % slew of a linear ramp: 60 % of the ramp
# time-step control: reltol 1e-4 with ngspice's default trtol 7 made 20-80 % times of small loads under
# slow inputs 35 % long (dbuf_1 at 1.5 ns / 0.5 fF: 0.085 ns, converged 0.062 ns with reltol 1e-6 and
# 1 ps steps); reltol 1e-5 with trtol 1 is within 1 % of that at a tenth more CPU (kompa/signoff/deck_dyn.py)
TRAN_OPTIONS = ".option method=gear reltol=1e-5 trtol=1"
LEAK_GMIN = ngspice.LEAK_GMIN


def corner(c):
    """(model section, temperature C, VDD) of a committed corner."""
    return tech.corner(c)


def ramp_ns(slew_ns):
    """The full time of a linear ramp whose 20-80 % time is slew_ns."""
    return slew_ns / SLEW_FRACTION


def pwl(points, scale=1e-9):
    """A PWL source's value list from [(t ns, volts), ...]; times strictly increasing."""
    out, last = [], None
    for t, v in points:
        if last is not None and t <= last:
            raise KompaError(f"PWL times not increasing: {points}")
        out.append(f"{t * scale:.6e} {v:.6g}")
        last = t
    return "PWL(" + " ".join(out) + ")"


def head(spec, c, netlist, title, instance="Xdut", gmin=None):
    """The deck's first lines: title, models (only the devices the netlist names), the netlist,
    temperature, supplies VPWR / VGND / VPB / VNB (sources Vvpwr, Vvgnd, Vvpb, Vvnb) and one
    instance of the cell named `instance` on nets named as its ports."""
    section, temp, vdd = corner(c)
    ports = ngspice.subckt_ports(netlist, spec.full)
    lines = [f"* {title}", ngspice.models(section, netlist), netlist, f".temp {temp}",
             f"Vvpwr VPWR 0 {vdd}", "Vvgnd VGND 0 0", f"Vvpb VPB 0 {vdd}", "Vvnb VNB 0 0",
             f"{instance} {' '.join(ports)} {spec.full}"]
    if gmin is not None:
        lines.append(f".option gmin={gmin}")
    return lines


def supply_current_expr():
    """The current drawn from VPWR and VPB (A, positive into the cell)."""
    return "(-i(Vvpwr) - i(Vvpb))"


_ECHO = re.compile(r"^(\w+)\s+(\S+)\s+(.*)$")


def echoes(out, tag):
    """{id: {name: float or None}} from lines 'tag id name=value ...' a deck echoed; a value ngspice
    could not measure (a failed .meas) reads None."""
    res = {}
    for line in out.splitlines():
        m = _ECHO.match(line.strip())
        if not m or m.group(1) != tag:
            continue
        vals = {}
        for item in m.group(3).split():
            k, _, v = item.partition("=")
            try:
                vals[k] = float(v)
            except ValueError:
                vals[k] = None
        res[m.group(2)] = vals
    return res


def run(deck_lines, what, usage):
    """Run a batch deck (lines; a .control block that quits); its output.  CPU seconds into usage."""
    out, _ = ngspice.run("\n".join(deck_lines) + "\n", what, usage=usage)
    return out
