"""ngspice decks for the source-point selection."""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
LIMITS = ROOT / "signoff" / "cahow.limits.toml"
IREF_FEED = "iref_mirror.spice"
CHIP_SUPPLY = "chip_supply.spice"

# nominal chip supply network ahead of the VCC pin
SUPPLY = "lsup=1n rsup=0.3 csup=20p"

# cap_cmim at the typical cap corner (capacitors_mod.lib): area and perimeter terms
CMIM_AREA = 1.5e-15
CMIM_PERIMETER = 0.04e-15

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
"""
OSDI = ("mosvar", "psp103", "psp103_nqs", "r3_cmc")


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


def models_dir():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def write_spiceinit(folder):
    osdi = models_dir() / "osdi"
    lines = SPICEINIT + "".join(f"osdi {osdi / name}.osdi\n" for name in OSDI)
    (Path(folder) / ".spiceinit").write_text(lines)


def header(corner, title):
    """Title line and model header of one corner, as signoff writes them."""
    models = models_dir() / "models"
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


def snapshot(folder):
    """Copy the cells and the benches' blocks into folder; returns the copied cells folder.

    A run reads its copy, so that edits made to the cells while it runs cannot mix
    two circuits in one choice.
    """
    folder = Path(folder).resolve()
    for source, target in ((CELLS, folder / "cells"), (bench_library(), bench_library(folder / "cells"))):
        if target.exists():
            shutil.rmtree(target)
        target.mkdir(parents=True)
        for path in sorted(source.glob("*.spice")):
            shutil.copy2(path, target / path.name)
    return folder / "cells"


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
    """C1 and C2 of the hand-written tank cell.

    The schematic holds no wire loads since the core is drawn, so the wiring on OUT
    is left out here and comes back only in the extracted runs.
    """
    path = Path(cells) / "cahow_tank.spice"
    values = {name: cmim_capacitance(instance_parameter(path, f"X{name.upper()}", "w") * 1e6,
                                     instance_parameter(path, f"X{name.upper()}", "l") * 1e6)
              for name in ("c1", "c2")}
    return values


def wire_load_in(cells=CELLS):
    """Wire load on IN written in the match cell, or zero where it has none.

    The drawn core's wiring replaces the schematic's estimate, so the design run
    sees none and the extracted runs carry it.
    """
    path = Path(cells) / "cahow_match.spice"
    if not re.search(r"^XCin\s", path.read_text(), re.MULTILINE | re.IGNORECASE):
        return 0.0
    return instance_parameter(path, "XCin", "c")


def candidate_cells(match, folder, cells=CELLS):
    """Copies of the match, core and top cells with the candidate's Lg, Cblk and Csh.

    Returns the path of the top cell. Only the three values change, so the candidate
    is the hand-written netlist itself.
    """
    folder = Path(folder).resolve()
    cells = Path(cells).resolve()
    source = cells / "cahow_match.spice"
    text = source.read_text()
    for instance, capacitance in (("XCblk", match.cblk), ("XCsh", match.csh)):
        side = f"{cmim_side(capacitance):.2f}u"
        text = _replace(text, instance, "w", side, source)
        text = _replace(text, instance, "l", side, source)
    (folder / "cahow_match.spice").write_text(text)

    core = (cells / "cahow_core.spice").read_text()
    for block in ("cahow_stage", "cahow_bias", "cahow_tank"):
        core = core.replace(f".include {block}.spice", f".include {cells / block}.spice")
    core = core.replace(".include cahow_match.spice", f".include {folder / 'cahow_match.spice'}")
    (folder / "cahow_core.spice").write_text(core)

    # rewrite Lg in its dcr expression too, which names the inductance a second time
    source = cells / "cahow_lna.spice"
    lg = f"{match.lg * 1e9:.4f}n"
    top = _replace(source.read_text(), "XLg", "l", lg, source)
    top, count = re.subn(r"^(XLg\s.*?\bdcr=\{.*?rloss\()[^)]*(\))", lambda found: found.group(1) + lg + found.group(2),
                         top, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise ValueError(f"{source}: expected one XLg with dcr={{...rloss(...)...}}")
    top = f".include {folder / 'cahow_core.spice'}\n" + top
    (folder / "cahow_lna.spice").write_text(top)
    return folder / "cahow_lna.spice"


def iref_feed(node, iref, supply="vcc"):
    """Bench reference current into the IREF pin through the benches' PMOS mirror."""
    return (f"I{node} {node}_ref 0 {iref:g}\n"
            f"X{node}_mirror {node} {node}_ref {supply} 0 iref_mirror")


def stage_deck(corner, folder, iref=200e-6, points=166, cells=CELLS):
    """Stage two-port with its reference plane at B, S-parameters and noise vectors out."""
    cells = Path(cells).resolve()
    library = bench_library(cells)
    values = inductors(cells)
    dcr = inductor_dcr(cells)
    deck = header(corner, "cahow stage two-port at B") + f"""
.include {cells / 'ind_q10.spice'}
.include {cells / 'cahow_stage.spice'}
.include {cells / 'cahow_bias.spice'}
.include {cells / 'cahow_tank.spice'}
.include {library / IREF_FEED}
.include {library / CHIP_SUPPLY}

* stage, bias, tank and the off-core inductors of the top cell
Xstage c b e 0 cahow_stage
Xbias iref b en vcc 0 cahow_bias
Xtank c out vt vcc 0 cahow_tank
XLe e 0 ind_q10 l={values['le']:.6g} dcr={dcr['le']:.6g}
XLd vt c ind_q10 l={values['ld']:.6g} dcr={dcr['ld']:.6g}

* supply through the chip's nominal network, EN and the IREF feed at the pin
Vsource vsource 0 {{vdd}}
Xsupply vsource vcc 0 chip_supply {SUPPLY}
Ven en 0 {{vdd}}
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

* Each copy has its own supply network, because a shared VCC pin would couple
* the .sp copy's noise into the .noise copy.
Vsource vsource 0 {{vdd}}
Ven en 0 {{vdd}}

* copy for .noise: 290 K source, noiseless load
Xsupply1 vsource vcc1 0 chip_supply {SUPPLY}
{iref_feed("iref1", iref, "vcc1")}
Vsrc vs 0 dc 0 ac 1
Rsrc vs rfin1 50 dtemp={{16.85-tcorner}}
Xnoise rfin1 rfout1 vcc1 0 en iref1 cahow_lna
Rload rfout1 0 50 noisy=0

* copy for .sp between 50 ohm ports
Xsupply2 vsource vcc2 0 chip_supply {SUPPLY}
{iref_feed("iref2", iref, "vcc2")}
Vport1 rfin2 0 dc 0 ac 1 portnum 1 z0 50
Vport2 rfout2 0 dc 0 ac 0 portnum 2 z0 50
Xsp rfin2 rfout2 vcc2 0 en iref2 cahow_lna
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
