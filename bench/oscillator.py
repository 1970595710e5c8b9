# ==============================================================================
# oscillator.py : the VCO with its loads, swept over band and VCTRL
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bench.deck import values  # noqa: E402


def oscillator_body(vdd, points):
    """The VCO with the divider, converters, amplitude detector and bias that load and feed it.

    Each point is (band code, VCTRL at the start, VCTRL ramp over 10 ns); point k
    prints cycles_time_k (20 periods) and i_ctl_k (mean current of the VCTRL source).
    VCTRL is a source: with the loop filter on it instead, the varactors' charge
    at start-up moved VCTRL through the measurement and read 0.6 % high.
    """
    runs = []
    for number, (code, vctrl, ramp) in enumerate(points):
        bits = [vdd * (code >> bit & 1) for bit in (3, 2, 1, 0)]
        runs += [f"alter vb{bit} dc = {level}" for bit, level in zip((3, 2, 1, 0), bits)]
        runs += [f"alter @vctl[pwl] = [ 0 {vctrl} 6n {vctrl} 16n {vctrl + ramp} ]",
                 "tran 2p 16n 0 2p",
                 f"meas tran cycles_time_{number} trig v(tank) val=0 rise=10 targ v(tank) val=0 rise=30",
                 f"meas tran i_ctl_{number} avg i(vctl) from=7n to=16n"]
    control = "\n".join(runs)
    return f"""
Vdd     vdd 0 {vdd}
Ven     en  0 {vdd}
Vctl    vctrl 0 pwl(0 {vdd / 2} 16n {vdd / 2})
Vb3 b3 0 0
Vb2 b2 0 0
Vb1 b1 0 0
Vb0 b0 0 0
Va2 a2 0 {vdd}
Va1 a1 0 0
Va0 a0 0 0
Xbias   vdd 0 en ib_cp ib_ugb ib_div ib_c2c ib_amp ib_vco vpin  bias
Xvco    vdd 0 vctrl b3 b2 b1 b0 a2 a1 a0 en ckp ckn vco
Xamp    vdd 0 ckp ckn ib_amp ok ampdet
Xdiv2   vdd 0 ckp ckn ib_div ip in qp qn div2
Xc2c_i  vdd 0 ip in ib_c2c clk_ip clk_in cml2cmos
Xc2c_q  vdd 0 qp qn ib_c2c clk_qp clk_qn cml2cmos
Bprobe  tank 0 V = v(ckp) - v(ckn)
Cw_ckp  ckp 0 15f
Cw_ckn  ckn 0 15f
Cl_ip   clk_ip 0 20f
Cl_in   clk_in 0 20f
Cl_qp   clk_qp 0 20f
Cl_qn   clk_qn 0 20f
.ic v(ckp)={vdd / 2 + 0.2} v(ckn)={vdd / 2 - 0.2}
.options method=trap
.control
{control}
.endc
"""


def sweep(deck, name, points):
    """Frequency and mean VCTRL current at each point, from one ngspice run."""
    log = deck.run(name, oscillator_body(deck.vdd, points))
    found = values(log, [f"{kind}_{number}" for number in range(len(points)) for kind in ("cycles_time", "i_ctl")])
    return [(20 / found[f"cycles_time_{number}"], found[f"i_ctl_{number}"]) for number in range(len(points))]
