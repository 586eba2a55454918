"""The loop-gain probe of the OTA benches (Tian's method, differential and
common mode) on an ideal fully differential loop whose loop gain is known."""
import math
import re
import subprocess

import pytest

# Ideal OTA a side: gm into R0 || C0, inverting from its own input, the two
# sides cross-coupled by the feedback; feedback R1 from each output to the
# opposite input, R2 from each input to ground.  The common mode sees the
# same network without the cross-coupling's sign: a separate gain gmc.
GM, R0, C0, R1, R2, GMC = 10e-3, 10e3, 1e-12, 20e3, 5e3, 2e-3


def expected(f, gm):
    """Loop gain: the OTA's gain into R0 || (R1 + R2) || C0 times R2 / (R1 + R2)."""
    r = 1 / (1 / R0 + 1 / (R1 + R2))
    return gm * r / complex(1, 2 * math.pi * f * r * C0) * R2 / (R1 + R2)


DECK = """ideal loop for the probe
* differential part: each side's output current follows the difference of the
* two inputs, so the common mode sees gmc and the difference gm
Gp 0 op value={{ {gmd} * (v(ip) - v(in)) / 2 + {gmc} * (v(ip) + v(in)) / 2 }}
Gn 0 on value={{ {gmd} * (v(in) - v(ip)) / 2 + {gmc} * (v(ip) + v(in)) / 2 }}
R0p op 0 {r0}
R0n on 0 {r0}
C0p op 0 {c0}
C0n on 0 {c0}
Vpp op fp dc 0 ac 0
Vpn on fn dc 0 ac 0
Ipp 0 op dc 0 ac 0
Ipn 0 on dc 0 ac 0
R1p fp in {r1}
R1n fn ip {r1}
R2p ip 0 {r2}
R2n in 0 {r2}
.control
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = -0.5
ac dec 20 1e5 1e10
let vd1 = v(op) - v(on)
let id1 = i(vpp) - i(vpn)
set dmplot = $curplot
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = -0.5
ac dec 20 1e5 1e10
let vd2 = v(op) - v(on)
let id2 = i(vpp) - i(vpn)
let t = -1 / (1 - 1 / (2 * ({{$dmplot}}.id1 * vd2 - {{$dmplot}}.vd1 * id2) + {{$dmplot}}.vd1 + id2))
let tmag = mag(t)
let tph = ph(t)
meas ac tm find tmag at={f}
meas ac tp find tph at={f}
echo "dm = $&tm $&tp"
alter @ipp[acmag] = 0
alter @ipn[acmag] = 0
alter @vpp[acmag] = 0.5
alter @vpn[acmag] = 0.5
ac dec 20 1e5 1e10
let vc1 = v(op) + v(on)
let ic1 = i(vpp) + i(vpn)
set cmplot = $curplot
alter @vpp[acmag] = 0
alter @vpn[acmag] = 0
alter @ipp[acmag] = 0.5
alter @ipn[acmag] = 0.5
ac dec 20 1e5 1e10
let vc2 = v(op) + v(on)
let ic2 = i(vpp) + i(vpn)
let tc = -1 / (1 - 1 / (2 * ({{$cmplot}}.ic1 * vc2 - {{$cmplot}}.vc1 * ic2) + {{$cmplot}}.vc1 + ic2))
let cmag = mag(tc)
let cph2 = ph(tc)
meas ac cm find cmag at={f}
meas ac cp find cph2 at={f}
echo "cm = $&cm $&cp"
.endc
.end
"""


def probe(tmp_path, f):
    deck = tmp_path / "loop.sp"
    # Each output rises with its own input, and the feedback goes to the
    # opposite input: negative for the difference.  The common-mode gain is
    # inverting, so that loop is negative too.
    deck.write_text(DECK.format(gmd=GM, gmc=-GMC, r0=R0, c0=C0, r1=R1, r2=R2, f=f))
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    out = {}
    for name in ("dm", "cm"):
        m = re.search(rf"^{name} = (\S+) (\S+)$", run.stdout, re.M)
        assert m, run.stdout
        out[name] = (float(m[1]), math.degrees(float(m[2])))
    return out


@pytest.mark.parametrize("f", [1e6, 100e6])
def test_probe_matches_the_loop_gain(tmp_path, f):
    got = probe(tmp_path, f)
    for name, gm in (("dm", GM), ("cm", GMC)):
        t = expected(f, gm)
        mag, phase = got[name]
        assert 20 * math.log10(mag) == pytest.approx(20 * math.log10(abs(t)), abs=0.01), (name, got)
        assert phase == pytest.approx(math.degrees(math.atan2(t.imag, t.real)), abs=0.1), (name, got)
