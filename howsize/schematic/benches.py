"""OTA testbenches"""

from howsize.schematic.bench import Bench, Part

LOOP = """\
.control
* inject a voltage, then a current, at the break between OUT and INN
ac dec 40 1 1g
let v1 = v(inn)
let i1 = i(vt)
alter vt ac = 0
alter it ac = 1
ac dec 40 1 1g

* Tian's loop gain from the two runs
let loop = -1/(1 - 1/(2*(ac1.i1*v(inn) - ac1.v1*i(vt)) + ac1.v1 + i(vt)))
let loop_db = vdb(loop)
let loop_phase = cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_rad find loop_phase when loop_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
let pm_deg = 180 + phase_rad*180/pi
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
"""

PSRR = """\
.control
ac dec 20 10 100meg
meas ac gain_1k_db find vdb(out) at=1e3
meas ac gain_1m_db find vdb(out) at=1e6
let psrr_1k_db = -gain_1k_db
let psrr_1m_db = -gain_1m_db
echo "psrr_1k_db = $&psrr_1k_db"
echo "psrr_1m_db = $&psrr_1m_db"
.endc
"""

OP = """\
.control
op
* the bias source is part of the current drawn from VDD
let idd_ua = -i(vdd)*1e6
echo "idd_ua = $&idd_ua"
.endc
"""

OFFSET = """\
.control
op
let vos_mv = (v(out) - v(inp))*1e3
echo "vos_mv = $&vos_mv"
.endc
"""

CMRR = """\
.control
* differential gain with INN at AC ground, then common-mode gain with VCM in series with INN
ac dec 10 10 1k
meas ac differential_db find vdb(out) at=100
alter vcm ac = 1
ac dec 10 10 1k
meas ac common_mode_db find vdb(out) at=100
let cmrr_db = ac1.differential_db - common_mode_db
echo "cmrr_db = $&cmrr_db"
.endc
"""

NOISE = """\
.control
* one frequency point at 1 kHz, because meas does not read noise plots
noise v(out) vinp lin 1 1e3 1e3
setplot noise1
let out_noise_1k_nv = onoise_spectrum*1e9
echo "out_noise_1k_nv = $&out_noise_1k_nv"
.endc
"""

RIPPLE = """\
.control
tran 1n 25u
* read the ripple after 20 us, when the start has settled
meas tran out_max max v(out) from=20u to=25u
meas tran out_min min v(out) from=20u to=25u
let out_ripple_mv = (out_max - out_min)*1e3
echo "out_ripple_mv = $&out_ripple_mv"
.endc
"""


def supply(value="{vdd}"):
    return Part("vsource", "VDD", {"p": "vdd", "m": "0"}, {"value": value})


def bias(spec):
    # the ideal bias source belongs to the bench, drawn from VDD
    return Part("isource", "IB", {"p": "vdd", "m": "ibias"}, {"value": f"{spec.bias_ua:g}u"})


def ota(inverting="out"):
    pins = {"VDD": "vdd", "VSS": "0", "INP": "inp", "INN": inverting, "OUT": "out", "IBIAS": "ibias"}
    return Part("ota", "x1", pins, {})


def load(spec):
    return Part("capa", "CL", {"p": "out", "m": "0"}, {"value": f"{spec.load_pf:g}p"})


def follower_input(spec, ac=False):
    value = f"dc {spec.common_mode_v:g}" + (" ac 1" if ac else "")
    return Part("vsource", "VINP", {"p": "inp", "m": "0"}, {"value": value})


def benches(spec):
    """The seven testbenches, their bias, common mode and load taken from a loaded Spec"""
    source = spec.path

    def follower(vdd="{vdd}", ac=False):
        return (supply(vdd), bias(spec), follower_input(spec, ac), ota(), load(spec))

    # break the loop between OUT and INN for Tian's probe
    probe = (supply(), bias(spec), follower_input(spec), ota("inn"), load(spec),
             Part("vsource", "VT", {"p": "inn", "m": "out"}, {"value": "dc 0 ac 1"}),
             Part("isource", "IT", {"p": "0", "m": "inn"}, {"value": "dc 0 ac 0"}))

    # Close the loop at DC through an inductor, which carries the pair's gate current
    # without a drop, and open it at 100 Hz. The common-mode source sits between the
    # grounded end of the feedback and INN, so it never drives OUT.
    open_loop = (supply(), bias(spec), follower_input(spec, ac=True), ota("inn"), load(spec),
                 Part("ind", "LFB", {"p": "out", "m": "hold"}, {"value": "1g"}),
                 Part("capa", "CFB", {"p": "hold", "m": "0"}, {"value": "1"}),
                 Part("vsource", "VCM", {"p": "inn", "m": "hold"}, {"value": "dc 0 ac 0"}))

    return (
        Bench("loop", f"* ota loop gain by Tian's probe, unity-gain follower into {spec.load_pf:g} pF",
              probe, LOOP, source, "probe"),
        Bench("psrr", "* ota output-referred PSRR, unity-gain follower with AC on VDD",
              follower("dc {vdd} ac 1"), PSRR, source),
        Bench("op", "* ota supply current, unity-gain follower at its operating point",
              follower(), OP, source),
        Bench("offset", "* ota input offset, unity-gain follower, one mismatch sample per run",
              follower(), OFFSET, source),
        Bench("cmrr", "* ota CMRR at 100 Hz, open loop held at its operating point by a large LC feedback",
              open_loop, CMRR, source, "open_loop"),
        Bench("noise", "* ota output noise density, unity-gain follower",
              follower(ac=True), NOISE, source),
        Bench("ripple", "* ota output ripple, unity-gain follower under a 50 mV, 1 MHz square wave on VDD",
              follower("pulse({vdd} {vdd+0.05} 0 1n 1n 499n 1u)"), RIPPLE, source),
    )
