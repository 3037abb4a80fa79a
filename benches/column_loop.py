# ----------------------------------------------------------------------------
# column_loop.py           column loop gain, phase margins and noise
# ----------------------------------------------------------------------------
# The loop is broken at the amplifier's inverting input on a copy of the
# column, olacount_column_open, whose extra port INN takes the input gates
# off N. In a flat extraction every nfet gated by N moves to INN; in the
# schematic the amplifier instance's first node does.
#
# The cut takes the input pair's gate capacitance (Cgg about 70 fF at tt) off
# N, so the loop's feedback factor and crossover read high. Put back as 30 to
# 60 fF from N to ground (tt, and ss_cold on the extraction), it lowered the
# crossover by 5 to 11% and raised the margin with the clamp open by 0.6 to
# 1.7 degrees, while the margin with the clamp closed moved by 0.3 degree at
# most. The open margin is therefore pessimistic, the clamp margin within 0.3
# degree. The gate wiring's own capacitance stays on N. N keeps a DC path of
# 1e12 ohm to VREF alone, and LB and CB are ideal parts of the test.
import math
import os
import re
import subprocess
import sys

CELL           = "olacount_column"
OPEN_CELL      = "olacount_column_open"
AMPLIFIER      = "olacount_column_amplifier"
NETWORK        = "olacount_column_network"
INPUT_WIDTH_UM = 16.0
SENTINEL       = -999

# N itself, or one of its pieces under an rc extraction
INPUT_NET = re.compile(r"^n(__\w+)?$", re.IGNORECASE)

# The same init lines as signoff's own runs.
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

LOOP_FIGURES = [
    "dc_gain_db", "pm_open_deg", "pm_clamp_deg", "ugf_open_mhz", "ugf_clamp_mhz",
    "iamp_ua", "out_noise_uv", "out_clamp_v",
]
FIGURES = LOOP_FIGURES + ["gain_top_db", "gain_bottom_db", "out_top_v", "out_bottom_v"]

# OUT's range: VS against VREF, and where OUT must then sit (OUT = 2 VREF - VS)
VREF             = 1.3
RANGE_ENDS       = [("top", -0.03, 0.03), ("bottom", 1.05, -1.05)]
RANGE_TOLERANCE_V = 0.02

LOG_ERRORS = ("error", "simulation(s) aborted", "timestep too small", "no such vector",
              "doanalyses", "could not find a valid modelname")


class BenchError(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================

def logical_lines(path):
    """Lines with their continuations joined and inline comments dropped."""
    lines = []
    with open(path) as text:
        for raw in text:
            line = re.sub(r"\s\$.*$", "", raw.rstrip("\n"))
            stripped = line.strip()
            if stripped.startswith("+"):
                if not lines:
                    raise BenchError(f"{path}: continuation line with nothing to continue")
                lines[-1] += " " + stripped[1:].strip()
            elif stripped and not stripped.startswith("*"):
                lines.append(re.sub(r"\s*=\s*", "=", stripped))
    return lines


def subckt_body(lines, name):
    """The header's tokens and the element lines of one subcircuit."""
    for start, line in enumerate(lines):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1 and tokens[1].lower() == name:
            break
    else:
        raise BenchError(f"subcircuit {name} not found in the netlist")
    body = []
    for line in lines[start + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            return tokens, body
        if keyword == ".subckt":
            raise BenchError(f"subcircuit {name} holds a nested .subckt")
        body.append(line)
    raise BenchError(f"subcircuit {name} has no .ends")


def element(line):
    """Name, nodes, model and parameters of an instance line."""
    tokens = line.split()
    positional = [token for token in tokens if "=" not in token]
    parameters = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
    return tokens[0], positional[1:-1], positional[-1].lower(), parameters


def number(parameters, key, default=None):
    value = parameters.get(key, default)
    if value is None:
        raise BenchError(f"parameter {key} missing")
    try:
        return float(value)
    except ValueError:
        raise BenchError(f"parameter {key}={value} is not a plain number")


def open_copy(netlist):
    """olacount_column_open: the column with its amplifier's input on INN."""
    lines = logical_lines(netlist)
    header, body = subckt_body(lines, CELL)
    ports = [token for token in header[2:] if "=" not in token]
    parameters = [token for token in header[2:] if "=" in token]
    if any(port.lower() == "inn" for port in ports):
        raise BenchError(f"{CELL} already has a port INN")

    gates, amplifiers, copy = [], [], []
    for line in body:
        tokens = line.split()
        if tokens[0][0].lower() not in "xm":
            copy.append(line)
            continue
        name, nodes, model, values = element(line)
        is_mos = ("nfet" in model or "pfet" in model) and len(nodes) == 4
        if is_mos and INPUT_NET.match(nodes[1]):
            if "nfet" not in model:
                raise BenchError(f"{name} ({model}) has its gate on N, but only the "
                                 f"input pair's nfets should")
            width = number(values, "w") * number(values, "m", 1) * number(values, "mult", 1)
            gates.append((name, width))
            tokens[2] = "INN"
        elif model == AMPLIFIER:
            if not INPUT_NET.match(nodes[0]):
                raise BenchError(f"{name}: the amplifier's input is on {nodes[0]}, not N")
            amplifiers.append(name)
            tokens[1] = "INN"
        copy.append(" ".join(tokens))

    # a flat extraction or the schematic, never both
    if gates and amplifiers:
        raise BenchError(f"{CELL} has both nfets gated by N ({len(gates)}) and an "
                         f"amplifier instance; the cut is ambiguous")
    if not gates and not amplifiers:
        raise BenchError(f"{CELL}: neither nfets gated by N nor an instance of "
                         f"{AMPLIFIER} found")
    if amplifiers:
        if len(amplifiers) != 1:
            raise BenchError(f"{CELL}: {len(amplifiers)} instances of {AMPLIFIER}, expected one")
        subckt_body(lines, AMPLIFIER)       # its definition must come with the netlist
        cut = f"amplifier instance {amplifiers[0]}"
    else:
        total = sum(width for _, width in gates)
        if abs(total - INPUT_WIDTH_UM) > 1e-6:
            raise BenchError(f"{CELL}: nfets gated by N total {total:g} um "
                             f"({', '.join(name for name, _ in gates)}), expected "
                             f"{INPUT_WIDTH_UM:g} um")
        cut = f"{len(gates)} nfets, {total:g} um"

    text = [f"* {CELL} with its amplifier's input on INN ({cut})",
            " ".join([".subckt", OPEN_CELL] + ports + ["INN"] + parameters)]
    text += copy + [f".ends {OPEN_CELL}", ""]
    return "\n".join(text), cut


def resistor_nodes(netlist):
    """Nets of the column that touch an xhigh_po resistor, relative to an
    instance: the operating point starts them at VREF (see NODESET)."""
    lines = logical_lines(netlist)
    _, body = subckt_body(lines, CELL)
    nodes = []
    for line in body:
        if line.split()[0][0].lower() != "x":
            continue
        _, terminals, model, _ = element(line)
        if "res_xhigh_po" in model:
            nodes += [node.lower() for node in terminals[:2]]
        elif model == NETWORK:
            _, inner = subckt_body(lines, NETWORK)
            ports = subckt_body(lines, NETWORK)[0][2:]
            for inner_line in inner:
                _, inner_terminals, inner_model, _ = element(inner_line)
                if "res_xhigh_po" in inner_model:
                    for node in inner_terminals[:2]:
                        if node in ports:
                            nodes.append(terminals[ports.index(node)].lower())
                        else:
                            nodes.append(f"{line.split()[0].lower()}.{node.lower()}")
    if not nodes:
        raise BenchError(f"{CELL}: no xhigh_po resistor found for the operating point's start")
    return sorted(set(nodes))


# The clamp resistor's model (res_xhigh_po) turns negative some 60 V across
# a segment, and from a poor first guess the operating point can settle
# there (N at 1e9 V, ff_hot on the extraction). Every net of that resistor
# in every copy starts at VREF, where the circuit rests.
def nodeset(instances, nodes):
    pairs = [f"v({instance}.{node})={{vref_dc}}" for instance in instances for node in nodes]
    return ".nodeset " + " ".join(pairs) + "\n"


# ============================================================================
# Deck
# ============================================================================
# Four copies share the reference: the loop with the clamp open, the loop
# with the clamp closed, the closed loop with the clamp open for the noise
# (N takes its DC level from OUT through LQ), and the whole column for the
# supply current. LB gives INN the loop's operating point (OUT), CB brings
# the test signal. The gain at the two ends of OUT's range has a deck of its
# own (RANGE_DECK), run once for each end.
DECK = """\
.param vref_dc = 1.3
.param vcol_dc = 1.0
.param big_l   = 1e9
.param big_c   = 1

* Under KLU, .noise gives no result here, so the sparse solver is named.
.options sparse

* N of a cut copy floats on the open clamp's leakage (1.66 V at ff_hot). From
* the default guess, gmin stepping on the extraction drove the clamp
* resistor's body model out of range, so the operating point starts N at VREF.
.nodeset v(xa.n)={vref_dc} v(xc.n)={vref_dc}

* ---- supplies and bias -----------------------------------------------------
* Each copy has its own supply, so VDDD carries one column alone.
VDDA  vdda  0 {vdd}
VDDC  vddc  0 {vdd}
VDDQ  vddq  0 {vdd}
VDDD  vddd  0 {vdd}
VDDI  vddi  0 {vdd}
IBA   vddi  ibias_a 2u
RBA   vddi  ibias_a 100meg
IBC   vddi  ibias_c 2u
RBC   vddi  ibias_c 100meg
IBQ   vddi  ibias_q 2u
RBQ   vddi  ibias_q 100meg
IBD   vddi  ibias_d 2u
RBD   vddi  ibias_d 100meg

* ---- reference, column and clamp -------------------------------------------
VREF  rsrc  0 {vref_dc}
RREF  rsrc  vref 1k
CREF  vref  0 10p
VCOL  col   0 {vcol_dc}
VCOLQ colq  0 {vcol_dc} ac 0
VCL0  csrc0 0 0
RCL0  csrc0 clamp0 1k
VCL1  csrc1 0 {vdd}
RCL1  csrc1 clamp1 1k

* ---- loop broken, clamp open -----------------------------------------------
XA    col ibias_a vref clamp0 out_a vdda 0 inn_a   olacount_column_open
CLA   out_a 0 0.5p
LBA   out_a inn_a {big_l}
CBA   tst_a inn_a {big_c}
VTA   tst_a 0 0 ac 1
RNA   xa.n vref 1e12

* ---- loop broken, clamp closed ---------------------------------------------
XC    col ibias_c vref clamp1 out_c vddc 0 inn_c   olacount_column_open
CLC   out_c 0 0.5p
LBC   out_c inn_c {big_l}
CBC   tst_c inn_c {big_c}
VTC   tst_c 0 0 ac 1
RNC   xc.n vref 1e12

* ---- closed loop, clamp open, for the noise --------------------------------
XQ    colq ibias_q vref clamp0 out_q vddq 0        olacount_column
CLQ   out_q 0 0.5p
LQ    out_q xq.n {big_l}

* ---- whole column, clamp closed, for the supply current --------------------
XD    col ibias_d vref clamp1 out_d vddd 0         olacount_column
CLD   out_d 0 0.5p

.control
op
let iamp_ua = -i(vddd) * 1e6
let out_clamp_v = v(out_d)
set r_iamp = "$&iamp_ua"
set r_outc = "$&out_clamp_v"

* ---- loop gain -------------------------------------------------------------
ac dec 20 1 1g
let t_a = -v(xa.n) / v(inn_a)
let t_c = -v(xc.n) / v(inn_c)
let tdb_a = db(t_a)
let tdb_c = db(t_c)
let tph_a = 180 / pi * cph(t_a)
let tph_c = 180 / pi * cph(t_c)
let adb = db(v(out_a) / v(inn_a))
let dc_gain_db = adb[0]

let ugf_a = -999
let ugf_c = -999
meas ac ugf_a WHEN tdb_a=0 FALL=1
meas ac ugf_c WHEN tdb_c=0 FALL=1
if (ugf_a = -999) or (ugf_c = -999)
  echo "ERROR: loop gain never crosses 0 dB"
  quit 1
end
let ph_a = -999
let ph_c = -999
meas ac ph_a FIND tph_a AT=ugf_a
meas ac ph_c FIND tph_c AT=ugf_c
if (ph_a = -999) or (ph_c = -999)
  echo "ERROR: loop phase at the crossing not found"
  quit 1
end
let pm_open_deg = 180 + ph_a
let pm_clamp_deg = 180 + ph_c
let ugf_open_mhz = ugf_a / 1e6
let ugf_clamp_mhz = ugf_c / 1e6
set r_gain = "$&dc_gain_db"
set r_pmo = "$&pm_open_deg"
set r_pmc = "$&pm_clamp_deg"
set r_ugo = "$&ugf_open_mhz"
set r_ugc = "$&ugf_clamp_mhz"

* ---- output noise, clamp open ----------------------------------------------
* the integrated noise is the current plot after .noise
noise v(out_q) vcolq dec 20 1k 100meg
let out_noise_uv = onoise_total * 1e6

echo "dc_gain_db = $r_gain"
echo "pm_open_deg = $r_pmo"
echo "pm_clamp_deg = $r_pmc"
echo "ugf_open_mhz = $r_ugo"
echo "ugf_clamp_mhz = $r_ugc"
echo "iamp_ua = $r_iamp"
echo "out_noise_uv = $&out_noise_uv"
echo "out_clamp_v = $r_outc"
.endc
.end
"""

# The cut column as an inverter with a gain of 2 (100 Mohm each way), clamp
# open: OUT = 2 x VREF - VS. FB carries the DC feedback into INN through LR;
# at AC, INN carries the test signal alone. The open clamp and N's 1e12 ohm
# leave the network a load of about 0.13 pF on OUT. Each end runs alone,
# its operating point started at its own OUT: in one deck, the top's could
# settle with OUT at the supply (ff_hot).
RANGE_DECK = """\
.param vref_dc = 1.3
.param big_l   = 1e9
.param big_c   = 1
.param vs_dc   = {vref_dc - 0.03}
.nodeset v(xr.n)={vref_dc} v(out_r)={2*vref_dc - vs_dc}

VDDR  vddr  0 {vdd}
IBR   vddr  ibias_r 2u
RBR   vddr  ibias_r 100meg
VREF  rsrc  0 {vref_dc}
RREF  rsrc  vref 1k
CREF  vref  0 10p
VCOL  col   0 1.0
VCL0  csrc0 0 0
RCL0  csrc0 clamp0 1k
VS    ssrc  0 {vs_dc}
RIN   ssrc  fb 100meg
RFB   out_r fb 100meg
LR    fb    inn_r {big_l}
CR    tst_r inn_r {big_c}
VTR   tst_r 0 0 ac 1
XR    col ibias_r vref clamp0 out_r vddr 0 inn_r   olacount_column_open
CLR   out_r 0 0.5p
RNR   xr.n vref 1e12

.control
ac lin 1 10 10
let gain_db = db(v(out_r))
echo "gain_db = $&gain_db"
op
let out_v = v(out_r)
echo "out_v = $&out_v"
.endc
.end
"""


# ============================================================================
# Run
# ============================================================================

def write_deck(run_dir, name, title, header, netlist, copy_path, body):
    with open(os.path.join(run_dir, name + ".sp"), "w") as deck:
        deck.write(f"OLACOUNT column loop bench: {title}\n")
        for path in (header, netlist, copy_path):
            deck.write(f".include {os.path.abspath(path)}\n")
        deck.write(body)


def simulate(run_dir, name, figures):
    """Run one deck; each figure printed once, measured and finite."""
    log_path = os.path.join(run_dir, name + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir,
                                stdout=log, stderr=subprocess.STDOUT)
    with open(log_path) as log:
        text = log.read()
    errors = [line.strip() for line in text.splitlines()
              if any(marker in line.lower() for marker in LOG_ERRORS)]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else "no error line"
        raise BenchError(f"ngspice exited {result.returncode} ({first}), see {log_path}")
    values = {}
    for figure in figures:
        found = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{figure} printed {len(found)} times, see {log_path}")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"{figure} = {found[0]} is not a number, see {log_path}")
        if value == SENTINEL or not math.isfinite(value):
            raise BenchError(f"measure {figure} failed, see {log_path}")
        values[figure] = value
    return values


def run(run_dir, header, netlist):
    copy, cut = open_copy(netlist)
    copy_path = os.path.join(run_dir, OPEN_CELL + ".spice")
    with open(copy_path, "w") as out:
        out.write(copy)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as init:
        init.write("\n".join(SPICEINIT) + "\n")
    nodes = resistor_nodes(netlist)

    # loop gain in both phases, noise, current
    write_deck(run_dir, "column_loop", "loop gain in both phases, noise, current",
               header, netlist, copy_path, nodeset(["xa", "xc", "xq", "xd"], nodes) + DECK)
    values = simulate(run_dir, "column_loop", LOOP_FIGURES)

    # the two ends of OUT's range, each its own run
    for end, vs_offset, out_offset in RANGE_ENDS:
        name = f"column_range_{end}"
        body = RANGE_DECK.replace("{vref_dc - 0.03}", f"{{vref_dc + {vs_offset}}}")
        write_deck(run_dir, name, f"open-loop gain at the {end} of OUT's range",
                   header, netlist, copy_path, nodeset(["xr"], nodes) + body)
        found = simulate(run_dir, name, ["gain_db", "out_v"])
        if abs(found["out_v"] - VREF - out_offset) > RANGE_TOLERANCE_V:
            raise BenchError(f"the inverter's OUT sits at {found['out_v']:g} V at the {end} "
                             f"end, not at VREF {out_offset:+g} V")
        values[f"gain_{end}_db"] = found["gain_db"]
        values[f"out_{end}_v"] = found["out_v"]
    return values, cut


def main():
    try:
        run_dir = os.environ["SIGNOFF_DIR"]
        header  = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"column_loop.py: {missing.args[0]} is not set; run it from signoff",
              file=sys.stderr)
        return 1
    try:
        values, cut = run(run_dir, header, netlist)
    except (BenchError, OSError) as error:
        print(f"column_loop.py: {error}", file=sys.stderr)
        return 1
    print(f"column_loop.py: loop cut at {cut}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
