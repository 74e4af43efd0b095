"""ngspice decks of the model's block runs, after the corner's header and netlist."""
from .amplifier import ModelError

SUPPLY = """
VDD VDD 0 {vdd}
IBIAS 0 IBIAS 10u
RBIAS IBIAS 0 10meg
"""

WRDATA = """
set wr_singlescale
set wr_vecnames
"""

NOISE_SWEEP = "dec 5 0.1 1meg"

# G1 and G0 of each gain
PINS = {50: (0, 0), 20: (0, 1), 100: (1, 0), 200: (1, 1)}


def _noise(output, source, table):
    # noise leaves its integrated plot current, and the densities in the one before
    return f"""
noise {output} {source} {NOISE_SWEEP}
setplot previous
wrdata {table} onoise_spectrum
"""


def _size(device):
    text = f"w={device.w:g}u l={device.l:g}u"
    return text + (f" ng={device.ng}" if device.ng > 1 else "")


def tag_of(temp, gain=None):
    tag = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return tag if gain is None else f"g{gain:g}_{tag}"


def _pins(gain):
    if gain not in PINS:
        raise ModelError(f"no gain {gain:g}; the pins give {', '.join(f'{g:g}' for g in PINS)}")
    return PINS[gain]


def _stage_node(node, pins):
    # the stage's pins carry the deck's own net names, VSS being 0
    if node == "VSS":
        return "0"
    return node if node in pins else f"xout.{node}"


def stage(temp, ref, gain, banks, pins, noise, sweep=True):
    tag = tag_of(temp, gain)
    g1, g0 = ("{vdd}" if level else "0" for level in _pins(gain))
    groups, gates, miller = [], [], []
    for bank in banks:
        name = bank.node.lower()
        groups.append(f"VCM{bank.node} CM{bank.node} 0 dc 0 ac 1")
        groups += [f"{c.name} CM{bank.node} 0 cap_cmim {_size(c)}" for c in bank.capacitors]
        miller.append(f"let cm_{name} = -imag(i(VCM{bank.node})) / (2 * pi * 100e3)\nprint cm_{name}")
        if bank.gate:
            gates.append(f"let gate_{name} = v({_stage_node(bank.gate, pins)})\nprint gate_{name}")
    groups, gates, miller = ("\n".join(lines) for lines in (groups, gates, miller))
    noise_lines = ("alter VSENSE acmag=1" + _noise("v(FBPD)", "VSENSE", f"divider_noise_{tag}.dat")
                   if noise else "")
    sweep_lines = f"""
* Y where OUT sits at REF, then a fine sweep around it
* Y stops at 1.9 V. Above it at slow MOS and -40 C the NMOS switches of the
* banks turn off and leave their nodes without a DC path, and a sweep to
* 2.4 V lost its operating point. OUT crosses REF at 1.1 to 1.7 V.
dc VY 0.4 1.9 10m
meas dc y_ref when v(out)={ref}
let y_low = y_ref - 10m
let y_high = y_ref + 10m
dc VY $&y_low $&y_high 0.5m
let out = v(out)
wrdata stage_{tag}.dat out
""" if sweep else ""
    return f"""
{SUPPLY}
XBIAS VDD 0 IBIAS VBP VBN VBNC VBPC VBO VBD bias

* gain pins
VG1 G1 0 {g1}
VG0 G0 0 {g0}

* output stage with its load and the divider on OUT, Y swept
VY Y 0 1.4
XOUT VDD 0 Y OUT VBO IBIAS G1 G0 output_stage
RL OUT 0 100k
CL OUT 0 20p
VREF REFS 0 {ref}
RREF REFS REF 1
XDIV OUT REF FBP G1 G0 VDD 0 divider

* divider alone, SENSE and REF held
VSENSE SENSED 0 dc {ref} ac 0
VREFD REFD 0 {ref}
XDIVD SENSED REFD FBPD G1 G0 VDD 0 divider
IFBP 0 FBPD dc 0 ac 0

* Miller capacitors, a source for each node's group
{groups}

.control
{WRDATA}
op
let vbp = v(vbp)
print vbp
let vdd_level = v(vdd)
print vdd_level
{gates}

alter IFBP acmag=1
ac lin 1 10 10
let rth = real(v(fbpd))
print rth
alter IFBP acmag=0

ac lin 1 100k 100k
{miller}
{noise_lines}
dc VSENSE {ref - 0.5:g} {ref + 0.5:g} 0.5
let fbp = v(fbpd)
wrdata divider_{tag}.dat fbp
{sweep_lines}
.endc
"""


def core(temp, ref, cm, vbp, rth, xa, xb, a_xa, a_xb, full, noise):
    tag = tag_of(temp)
    if not full:
        control = f"""
dc VD 0 0 1m
let ia = i(VXA)
let ib = i(VXB)
wrdata core_op_{tag}.dat ia ib
"""
    else:
        noise_lines = _noise("v(NY)", "VD", f"core_noise_{tag}.dat") if noise else ""
        control = f"""
* T1 from -10 to 10 mV, as the gain testbench drives it
dc VD -10m 10m 10m
let ia = i(VXA)
let ib = i(VXB)
let tail1 = v(TAIL1)
let s1p = v(xcore.s1p)
let tail2 = v(xcore.tail2)
let s2f = v(xcore.s2f)
wrdata core_t1_{tag}.dat ia ib tail1 s1p tail2 s2f

* T2 from -10 to 10 mV about REF
dc VF -10m 10m 10m
let ia = i(VXA)
let ib = i(VXB)
wrdata core_t2_{tag}.dat ia ib

* input common mode over the pins' range
dc VCM -0.1 1.5 0.1
let ia = i(VXA)
let ib = i(VXB)
wrdata core_cm_{tag}.dat ia ib

* tails 2 mV weaker, for Gm against tail current
alter VBP dc={vbp + 2e-3:.6g}
dc VD -10m 10m 10m
let ia = i(VXA)
let ib = i(VXB)
wrdata core_vbp_{tag}.dat ia ib
alter VBP dc={vbp:.6g}
{noise_lines}"""
    return f"""
VDD VDD 0 {{vdd}}

* tail gate held at the bias block's VBP, which carries no DC current
VBP VBP 0 {vbp:.6g}

* inputs through the proof's 1 kOhm, FBP through the divider's resistance
VCM CM 0 {cm}
VD D 0 dc 0 ac 1
EP INPS CM D 0 0.5
EN INNS CM D 0 -0.5
RP INPS INP 1k noisy=0
RN INNS INN 1k noisy=0
VREF REFS 0 {ref}
RR REFS REF 1 noisy=0
VF FBPS REFS 0
RF FBPS FBP {rth:.6g} noisy=0

* drains held where the summing stage puts them
VXA XA 0 {xa:.6g}
VXB XB 0 {xb:.6g}
XCORE VDD 0 INP INN FBP REF XA XB VBP TAIL1 gm_core

* current into Y through the summing stage's gains
HA NY NM VXA {a_xa:.6g}
HB NM 0 VXB {a_xb:.6g}

.control
{WRDATA}
{control}
.endc
"""


def summing(temp, feed, y, sink, sink_resistor, mirror, noise):
    tag = tag_of(temp)
    noise_lines = ("alter IXA acmag=1" + _noise("v(NY)", "IXA", f"summing_noise_{tag}.dat")
                   if noise else "")
    return f"""
{SUPPLY}
XBIAS VDD 0 IBIAS VBP VBN VBNC VBPC VBO VBD bias

* XA and XB fed with the core's current, Y held at its closed-loop level
IXA 0 XA dc {feed:.6g} ac 0
IXB 0 XB dc {feed:.6g} ac 0
VY Y 0 dc {y:.6g} ac 0
* T1's tail boost is off in range; its drain sits on VDD
XSUM VDD 0 XA XB Y VBN VBNC VBPC VBD VBP VDD summing_stage
HY NY 0 VY 1

* sink replica, drain at the level of XA
VSTEPN VBNR VBN 0
EXA XAR 0 XA 0 1
VRS XAR DRS 0
XMRS DRS VBNR SRS 0 {sink.model} {_size(sink)}
XRRS SRS 0 0 rppd {_size(sink_resistor)} b=0

* mirror replica, gate and drain at the levels of XMPA
EGM GM 0 xsum.d 0 1
VSTEPP GP GM 0
EPA PAR 0 xsum.pa 0 1
VRP DRP PAR 0
XMRP DRP GP VDD VDD {mirror.model} {_size(mirror)}

.control
{WRDATA}
dc VSTEPN 0 1m 1m
let iy = i(VY)
let xa = v(xa)
let xb = v(xb)
let isink = i(VRS)
let vsink = v(srs)
wrdata summing_{tag}.dat iy xa xb isink vsink

dc VSTEPP 0 1m 1m
let imirror = i(VRP)
wrdata mirror_{tag}.dat imirror

* current gains into Y, and Y's own conductance
alter IXA acmag=1
ac lin 1 10 10
let a_xa = real(i(VY))
print a_xa
alter IXA acmag=0
alter IXB acmag=1
ac lin 1 10 10
let a_xb = real(i(VY))
print a_xb
alter IXB acmag=0
alter VY acmag=1
ac lin 1 10 10
let g_y = real(i(VY))
print g_y
alter VY acmag=0
{noise_lines}
.endc
"""


def amplifier(root, ref, cm, gain):
    g1, g0 = _pins(gain)
    tag = f"g{gain:g}"
    return f"""
.param ref={ref} cm={cm}
.include {root}/benches/fixture.inc
.param g1={g1} g0={g0}
.include {root}/benches/nodeset.inc
.include {root}/cells/bitshuntamp.spice

VD D 0 dc 0 ac 1
XDUT VDD 0 INP INN REF OUT SENSE G1 G0 IBIAS bitshuntamp

* Tian's probe between OUT and SENSE
VT SENSE OUT dc 0 ac 0
IT 0 SENSE dc 0 ac 0

.control
{WRDATA}
* offset as the offset testbench takes it, inputs at 0 V
alter VCM dc=0
op
let vos_tr = (v(out) - v(ref)) / {gain:g}
print vos_tr
alter VCM dc={cm}

noise v(out) VD {NOISE_SWEEP}
setplot previous
wrdata amp_noise_{tag}.dat inoise_spectrum

alter VD acmag=0
alter VT acmag=1
ac dec 10 0.1 1g
let tv = -v(out) / v(sense)
set vplot = $curplot
alter VT acmag=0
alter IT acmag=1
ac dec 10 0.1 1g
let ti = i(VT) / (1 - i(VT))
let t = ({{$vplot}}.tv * ti - 1) / ({{$vplot}}.tv + ti + 2)
wrdata amp_loop_{tag}.dat t
.endc
"""
