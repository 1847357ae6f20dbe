"""ngspice decks for the source-point selection."""

import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from itertools import takewhile
from pathlib import Path

import numpy as np

from measure.ngspice import kit_ngspice

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
EXTRACTED = ROOT / "build" / "extracted" / "cahow_core.spice"
LAYOUT_SCRIPT = ROOT / "layout" / "cahow_core.py"
CORE_PORTS = ("IN", "E", "C", "VT", "OUT", "VCC", "GND", "PD", "PRE", "IREF", "T2", "T1", "T0")
MATCH_NETS = {"Cblk": ("IN", "b"), "Csh": ("b", "GND")}
LIMITS = ROOT / "signoff" / "cahow.limits.toml"
IREF_FEED = "iref_mirror.spice"
CHIP_SUPPLY = "chip_supply.spice"
BIAS_CODE = "bias_code.spice"

# nominal chip supply network ahead of the VCC pin
SUPPLY = "lsup=1n rsup=0.3 csup=20p"

# cap_cmim at the typical cap corner (capacitors_mod.lib): area and perimeter terms
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 0.04e-15


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    @property
    def kelvin(self):
        return self.temp + 273.15


def corners():
    """Corners of the locked rows, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(name=entry["name"], process=entry["process"], vdd=entry["vdd"],
                                  temp=entry["temp"], res=entry.get("res", "typ"),
                                  cap=entry.get("cap", "typ"), hbt=entry.get("hbt", "typ"))
            for entry in table["corner"]}


def header(corner, title):
    """Title line and model header of one corner, as signoff writes them."""
    models = kit_ngspice() / "models"
    return "\n".join([
        f"* {title} at {corner.name}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1 reltol=1e-4",
        ".options sparse",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
        f".param tcorner={corner.temp:g}",
        "",
    ])


def cmim_side(capacitance):
    """Side (um) of a square cap_cmim of this capacitance at the typical corner."""
    area, perimeter = CMIM_AREA, 4 * CMIM_PERIMETER
    return (-perimeter + np.sqrt(perimeter ** 2 + 4 * area * capacitance)) / (2 * area)


def cmim_capacitance(width, length):
    """Capacitance of a cap_cmim at the typical corner, sides in um."""
    return CMIM_AREA * width * length + CMIM_PERIMETER * 2 * (width + length)


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _value(text):
    number = re.match(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(number.group(1)) * SCALE.get(number.group(2), 1.0)


def _expression(text, names):
    """Value of a brace expression of numbers, + - * / and the given names."""
    numbers = re.sub(r"(?<![\w.])(\d+\.?\d*(?:[eE][-+]?\d+)?)([fpnum])(?![a-zA-Z])",
                     lambda found: f"({found.group(1)}*{SCALE[found.group(2)]!r})", text)
    if re.search(r"[^\w\s.+\-*/()]", numbers):
        raise ValueError(f"cannot evaluate '{text}'")
    return float(eval(numbers, {"__builtins__": {}}, names))


def instance_parameter(path, instance, parameter):
    """A numeric parameter of one instance line in a hand-written cell."""
    pattern = re.compile(rf"^{instance}\s.*?\b{parameter}=(\S+)", re.MULTILINE | re.IGNORECASE)
    found = pattern.search(Path(path).read_text())
    if not found:
        raise ValueError(f"{path}: no {parameter}= on {instance}")
    return _value(found.group(1))


def _replace(text, instance, parameter, value, path):
    pattern = re.compile(rf"^({instance}\s.*?\b{parameter}=)\S+", re.MULTILINE | re.IGNORECASE)
    result, count = pattern.subn(lambda found: found.group(1) + value, text)
    if count != 1:
        raise ValueError(f"{path}: expected one {instance} with {parameter}=")
    return result


def bench_library(cells=CELLS):
    """The benches' own blocks that go with a folder of cells."""
    return Path(cells).parent / "benches" / "lib"


def extracted_netlist(cells=CELLS):
    """The extracted core that goes with a folder of cells."""
    return Path(cells).parent / "build" / "extracted" / "cahow_core.spice"


def check_extraction(extracted=EXTRACTED, cells=CELLS, layout=LAYOUT_SCRIPT):
    """Fail unless the extracted core exists and is newer than every cell and the layout script."""
    extracted = Path(extracted)
    remedy = "run make layout, then signoff extract signoff/cahow_core.toml"
    if not extracted.is_file():
        raise ValueError(f"{extracted} is missing: {remedy}")
    if not Path(layout).is_file():
        raise ValueError(f"{layout} is missing")
    made = extracted.stat().st_mtime
    sources = [path for path in sorted(Path(cells).iterdir()) if path.is_file()] + [Path(layout)]
    newer = [path.name for path in sources if path.stat().st_mtime > made]
    if newer:
        raise ValueError(f"{extracted} is older than {', '.join(newer)}: {remedy}")


def snapshot(folder, extracted=EXTRACTED):
    """Copy the cells, the benches' blocks and the extracted core into folder.

    Returns the copied cells folder. A run reads its copy, so that edits made to the
    cells or a new extraction while it runs cannot mix two circuits in one choice.
    """
    folder = Path(folder).resolve()
    extracted = Path(extracted)
    if not extracted.is_file():
        raise ValueError(f"{extracted} is missing")
    for source, target in ((CELLS, folder / "cells"), (bench_library(), bench_library(folder / "cells"))):
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        for path in sorted(source.glob("*.spice")):
            shutil.copy2(path, target / path.name)
    copy = extracted_netlist(folder / "cells")
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(extracted, copy)
    return folder / "cells"


@dataclass
class Element:
    index: int
    name: str
    nodes: list
    model: str | None


def _element(index, line):
    """Element of one netlist line; nodes and model are lower case, and R, C and L have no model."""
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind in "RCL":
        return Element(index, tokens[0], [node.lower() for node in tokens[1:3]], None)
    if kind == "X":
        plain = [token.lower() for token in takewhile(lambda token: "=" not in token, tokens[1:])]
        return Element(index, tokens[0], plain[:-1], plain[-1])
    raise ValueError(f"cannot read the element '{tokens[0]}'")


def read_core(path):
    """Lines of the extracted core, the index of its .subckt line, and its elements."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    header = [index for index, line in enumerate(lines) if re.match(r"\.subckt\s+cahow_core\s", line, re.I)]
    if len(header) != 1:
        raise ValueError(f"{path}: expected exactly one .subckt cahow_core, found {len(header)}")
    start = header[0]
    ports = lines[start].split()[2:]
    if [port.upper() for port in ports] != list(CORE_PORTS):
        raise ValueError(f"{path}: cahow_core has ports {' '.join(ports)}, not {' '.join(CORE_PORTS)}")
    end = next((index for index in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ValueError(f"{path}: cahow_core has no .ends")

    elements = []
    for index in range(start + 1, end):
        text = lines[index].strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("."):
            raise ValueError(f"{path}: unexpected {text.split()[0]} inside cahow_core")
        elements.append(_element(index, text))
    return lines, start, elements


def net_label(net):
    """A net as the core's port list spells it, inner nets as extracted."""
    return net.upper() if net.upper() in CORE_PORTS else net


def match_capacitors(path):
    """Cblk (the cap_cmim between IN and b) and Csh (between b and GND) of the extracted core."""
    _, _, elements = read_core(path)
    found = {}
    for role, nets in MATCH_NETS.items():
        wanted = sorted(net.lower() for net in nets)
        hits = [element for element in elements
                if element.model == "cap_cmim" and sorted(element.nodes) == wanted]
        if len(hits) != 1:
            names = f" ({', '.join(element.name for element in hits)})" if hits else ""
            raise ValueError(f"{path}: {role} must be exactly one cap_cmim between {nets[0]} and {nets[1]}, "
                             f"found {len(hits)}{names}")
        found[role] = hits[0]
    return found


def element_parameter(path, element, parameter):
    """A numeric parameter of one element of the extracted core."""
    lines, _, _ = read_core(path)
    found = re.search(rf"\s{parameter}=(\S+)", lines[element.index], re.IGNORECASE)
    if not found:
        raise ValueError(f"{path}: no {parameter}= on {element.name}")
    return _value(found.group(1))


def wiring(path, net):
    """Extracted wiring capacitance from net to each other net, in F."""
    lines, _, elements = read_core(path)
    net = net.lower()
    total = {}
    for element in elements:
        if element.model is None and element.name[0].upper() == "C" and net in element.nodes:
            other = element.nodes[1] if element.nodes[0] == net else element.nodes[0]
            total[other] = total.get(other, 0.0) + _value(lines[element.index].split()[3])
    return total


def stage_core(path, folder):
    """The extracted core without Cblk, Csh and IN's wiring, with b brought out as a last port.

    Writes cahow_core_at_b.spice into folder and returns its path. Nothing is left on
    IN, so the deck may tie it anywhere.
    """
    lines, start, elements = read_core(path)
    capacitors = match_capacitors(path)
    dropped = {element.index for element in capacitors.values()}
    for element in elements:
        if "in" in element.nodes and element.index not in dropped:
            if element.model is not None or element.name[0].upper() != "C":
                raise ValueError(f"{path}: {element.name} on IN is neither Cblk nor wiring")
            dropped.add(element.index)

    lines = list(lines)
    lines[start] = ".subckt cahow_core_at_b " + " ".join(lines[start].split()[2:]) + " b"
    kept = [re.sub(r"^(\.ends)\s+cahow_core\b", r"\1 cahow_core_at_b", line, flags=re.I)
            for index, line in enumerate(lines) if index not in dropped]
    target = Path(folder) / "cahow_core_at_b.spice"
    target.write_text(f"* generated by design/decks.py from {Path(path).resolve()}: the stage at b, "
                      f"without Cblk, Csh and IN's wiring\n" + "\n".join(kept) + "\n")
    return target


def candidate_core(path, match, target):
    """Copy of the extracted core with Cblk and Csh resized to the candidate's squares."""
    lines, _, _ = read_core(path)
    capacitors = match_capacitors(path)
    for role, capacitance in (("Cblk", match.cblk), ("Csh", match.csh)):
        element = capacitors[role]
        side = f"{cmim_side(capacitance):.2f}u"
        line = _replace(lines[element.index], element.name, "w", side, path)
        lines[element.index] = _replace(line, element.name, "l", side, path)
    target = Path(target)
    target.write_text(f"* generated by design/decks.py from {Path(path).resolve()} with the candidate's "
                      f"Cblk and Csh\n" + "\n".join(lines) + "\n")
    return target


def inductors(cells=CELLS):
    """Lg, Le and Ld of the hand-written top cell."""
    top = Path(cells) / "cahow_lna.spice"
    return {name: instance_parameter(top, f"XL{name[1]}", "l") for name in ("lg", "le", "ld")}


def dcr_rule(cells=CELLS):
    """The top cell's nominal dcrshare and its rloss function, as (share, function of l)."""
    path = Path(cells) / "cahow_lna.spice"
    text = path.read_text()
    share = re.search(r"^\.subckt\s+cahow_lna\b.*?\bdcrshare=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    loss = re.search(r"^\.func\s+rloss\(l\)\s*\{(.+)\}\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not share or not loss:
        raise ValueError(f"{path}: no dcrshare= on .subckt cahow_lna or no .func rloss(l)")
    body = loss.group(1)
    return _value(share.group(1)), lambda inductance: _expression(body, {"l": inductance})


def inductor_dcr(cells=CELLS):
    """Nominal DC resistance of Lg, Le and Ld, from each instance's dcr expression in the top cell."""
    path = Path(cells) / "cahow_lna.spice"
    share, rloss = dcr_rule(cells)
    text = path.read_text()
    values = {}
    for name in ("lg", "le", "ld"):
        found = re.search(rf"^XL{name[1]}\s.*?\bdcr=\{{(.+?)\}}", text, re.MULTILINE | re.IGNORECASE)
        if not found:
            raise ValueError(f"{path}: no dcr={{...}} on XL{name[1]}")
        values[name] = _expression(found.group(1), {"dcrshare": share, "rloss": rloss})
    return values


def tank(cells=CELLS):
    """C1 and C2 of the hand-written tank cell, without the wiring on OUT."""
    path = Path(cells) / "cahow_tank.spice"
    values = {name: cmim_capacitance(instance_parameter(path, f"X{name.upper()}", "w") * 1e6,
                                     instance_parameter(path, f"X{name.upper()}", "l") * 1e6)
              for name in ("c1", "c2")}
    return values


def candidate_cells(match, folder, cells=CELLS):
    """Copies of the extracted core and the top cell with the candidate's Lg, Cblk and Csh.

    Returns the path of the top cell. Only the three values change, so the candidate
    is the drawn core with its own wiring.
    """
    folder = Path(folder).resolve()
    cells = Path(cells).resolve()
    core = candidate_core(extracted_netlist(cells), match, folder / "cahow_core.spice")

    # rewrite Lg in its dcr expression too, which names the inductance a second time
    source = cells / "cahow_lna.spice"
    lg = f"{match.lg * 1e9:.4f}n"
    top = _replace(source.read_text(), "XLg", "l", lg, source)
    top, count = re.subn(r"^(XLg\s.*?\bdcr=\{.*?rloss\()[^)]*(\))", lambda found: found.group(1) + lg + found.group(2),
                         top, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise ValueError(f"{source}: expected one XLg with dcr={{...rloss(...)...}}")
    top = f"* generated by design/decks.py from {source} with the candidate's Lg\n.include {core}\n" + top
    (folder / "cahow_lna.spice").write_text(top)
    return folder / "cahow_lna.spice"


def iref_feed(node, iref, supply="vcc"):
    """Bench reference current into the IREF pin through the benches' PMOS mirror."""
    return (f"I{node} {node}_ref 0 {iref:g}\n"
            f"X{node}_mirror {node} {node}_ref {supply} 0 iref_mirror")


def stage_deck(corner, folder, iref=200e-6, points=166, cells=CELLS):
    """Stage two-port with its reference plane at B, S-parameters and noise vectors out.

    The stage is the extracted core less Cblk, Csh and IN's wiring, so B keeps its own
    wiring and the input network ahead of it is Lg, Cblk and Csh with IN's wiring.
    """
    cells = Path(cells).resolve()
    library = bench_library(cells)
    values = inductors(cells)
    dcr = inductor_dcr(cells)
    core = stage_core(extracted_netlist(cells), folder)
    deck = header(corner, "cahow stage two-port at B") + f"""
.include {cells / 'ind_q10.spice'}
.include {core.resolve()}
.include {library / IREF_FEED}
.include {library / CHIP_SUPPLY}
.include {library / BIAS_CODE}

* extracted core at b, with IN left empty, and the off-core inductors of the top cell
Xcore 0 e c vt out vcc 0 pd pre iref t2 t1 t0 b cahow_core_at_b
XLe e 0 ind_q10 l={values['le']:.6g} dcr={dcr['le']:.6g}
XLd vt c ind_q10 l={values['ld']:.6g} dcr={dcr['ld']:.6g}

* supply through the chip's nominal network, PD and PRE low, the default code, and the IREF feed at the pin
Vsource vsource 0 {{vdd}}
Xsupply vsource vcc 0 chip_supply {SUPPLY}
Vpd pd 0 0
Vpre pre 0 0
Xcode t2 t1 t0 bias_code code=4 high={{vdd}}
{iref_feed("iref", iref)}

* port 1 at B through an ideal fixture DC block, port 2 is the 50 ohm load
Cfixture p1 b 1u
Vport1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vport2 out 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

.control
set wr_singlescale
set wr_vecnames
op
let ic = (v(vt) - v(c)) / {dcr['ld']:.9g}
echo "ic_q1 = $&ic"
echo "vb = $&v(b)"
echo "vc = $&v(c)"
echo "vt = $&v(vt)"
sp lin {points} 0.1G 10G 1
wrs2p stage_raw.s2p
let fmin_db = real(NFmin)
let sopt_re = real(SOpt)
let sopt_im = imag(SOpt)
let rn_ohm = real(Rn)
wrdata stage_noise.txt fmin_db sopt_re sopt_im rn_ohm
.endc
.end
"""
    path = Path(folder) / "stage.sp"
    path.write_text(deck)
    return path


def lna_deck(corner, folder, top, iref=200e-6, cells=CELLS):
    """Whole LNA: NF over the band from .noise with a 290 K source, S-parameters at RFIN and RFOUT."""
    cells = Path(cells).resolve()
    library = bench_library(cells)
    deck = header(corner, "cahow candidate LNA") + f"""
.include {cells / 'ind_q10.spice'}
.include {top}
.include {library / IREF_FEED}
.include {library / CHIP_SUPPLY}
.include {library / BIAS_CODE}

* Each copy has its own supply network, because a shared VCC pin would couple
* the .sp copy's noise into the .noise copy.
Vsource vsource 0 {{vdd}}
Vpd pd 0 0
Vpre pre 0 0
Xcode t2 t1 t0 bias_code code=4 high={{vdd}}

* copy for .noise: 290 K source, noiseless load
Xsupply1 vsource vcc1 0 chip_supply {SUPPLY}
{iref_feed("iref1", iref, "vcc1")}
Vsrc vs 0 dc 0 ac 1
Rsrc vs rfin1 50 dtemp={{16.85-tcorner}}
Xnoise rfin1 rfout1 vcc1 0 pd pre iref1 t2 t1 t0 cahow_lna
Rload rfout1 0 50 noisy=0

* copy for .sp between 50 ohm ports
Xsupply2 vsource vcc2 0 chip_supply {SUPPLY}
{iref_feed("iref2", iref, "vcc2")}
Vport1 rfin2 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout2 0 dc 0 ac 0 portnum 2 z0 50
Xsp rfin2 rfout2 vcc2 0 pd pre iref2 t2 t1 t0 cahow_lna
.csparam Rbase=50

.control
set wr_singlescale
set wr_vecnames
noise v(rfout1) vsrc lin 168 2.4G 2.4835G
setplot noise1
let nf = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata lna_nf.txt nf
sp lin 166 0.1G 10G 0
wrs2p lna_wide.s2p
sp lin 168 2.4G 2.4835G 0
wrs2p lna_band.s2p
.endc
.end
"""
    path = Path(folder) / "lna.sp"
    path.write_text(deck)
    return path


def start(deck):
    """Start ngspice on a deck in its own folder; returns the process."""
    deck = Path(deck)
    with open(deck.with_suffix(".log"), "w") as log:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                stderr=subprocess.STDOUT)


def run(deck):
    """Run ngspice on a deck and return its log, failing on a simulator error."""
    process = start(deck)
    process.wait()
    return check(deck, process.returncode)


def check(deck, returncode):
    deck = Path(deck)
    log = deck.with_suffix(".log").read_text()
    if returncode != 0 or re.search(r"^(Error|ERROR)", log, re.MULTILINE):
        raise RuntimeError(f"ngspice failed on {deck} (see {deck.with_suffix('.log')})")
    return log


def echoed(log):
    """Figures printed as 'name = number'."""
    return {name: float(value) for name, value in
            re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE)}


def read_columns(path):
    """Columns of a wrdata file with vector names on its first line."""
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    return {name: data[:, index] for index, name in enumerate(names)}
