"""Tests of the power-up bench's own measurements (benches/powerup.sp, review R23): lvok's release and
each latch's last fall, the VDDL printed there, and the check that PWM ran over the span between them.
The deck's own .control runs in ngspice on a stand-in for osd_core whose nets (HOLD_H, the twelve latch
outputs, the slices' gate drives, G0-G3) are sources with known edges, so every answer is known: at
vddl = 1.08 V the ramp runs from tr0 (read from the deck, 1.1 us) over 5 us (VDDL = 1.08 V * (t -
tr0) / 5 us), and PWM from VDDL = 0.5 V (tr0 + 2.3148 us) for 24 periods (to tr0 + 4.7148 us)."""
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join(ROOT, "benches", "powerup.sp")
LATCHES = ["en_h0", "en_h1", "en_h2", "en_h3", "tst_h0", "tst_h1", "tst_h2", "tst_h3",
           "fen_h", "byp_h", "cclk_h", "pwm_h"]
VDDL = 1.08
with open(DECK) as _f:
    TR0 = float(re.search(r"^\.param tchk=\S+ tloss=\S+ tr0=([0-9.]+)u ", _f.read(), re.M).group(1))
PWM_ON = TR0 + 5.0 * 0.5 / VDDL
PWM_END = PWM_ON + 24 * 0.1


def vddl_at(t_us):
    """VDDL of the deck's ramp at time t (us), vddl = 1.08 V."""
    return VDDL * (t_us - TR0) / 5.0


def stand_in(release_us, falls, pwm_h):
    """osd_core's stand-in: HOLD_H high 0.85 us until release_us (None: never released); latch NAME
    high 0.65 us until falls[NAME] (default 0.93 us; None: never high); pwm_h a list of (rise, fall)
    in us after its first fall at 0.93 us; slices off (both pull-up parts' gates GP and GB at VDDH, GN
    at 0), gates at 0."""
    lines = [".subckt stand_in PWM EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK CMPL IBIAS ITREF",
             "+ G0 G1 G2 G3 VDDH VDDL VSS"]
    for k, port in enumerate(["PWM", "EN0", "EN1", "EN2", "EN3", "TST0", "TST1", "TST2", "TST3", "FEN",
                              "BYP", "CCLK", "CMPL", "IBIAS", "ITREF", "G0", "G1", "G2", "G3"]):
        lines.append(f"rp{k} {port} VSS 1meg")
    if release_us is None:
        lines.append("vhold hold_h VSS pwl(0 0 0.85u 0 0.851u {vdd})")
    else:
        lines.append(f"vhold hold_h VSS pwl(0 0 0.85u 0 0.851u {{vdd}} {release_us}u {{vdd}} "
                     f"{release_us + 0.001}u 0)")
    for name in LATCHES[:-1]:
        t = falls.get(name, 0.93)
        if t is None:
            lines.append(f"v{name} {name} VSS 0")
        else:
            lines.append(f"v{name} {name} VSS pwl(0 0 0.65u 0 0.651u {{vdd}} {t}u {{vdd}} {t + 0.001}u 0)")
    pts = "0 0 0.65u 0 0.651u {vdd} 0.93u {vdd} 0.931u 0"
    for rise, fall in pwm_h:
        pts += f" {rise}u 0 {rise + 0.001}u {{vdd}} {fall}u {{vdd}} {fall + 0.001}u 0"
    lines.append(f"vpwm_h pwm_h VSS pwl({pts})")
    for s in range(4):
        lines.append(f"xs{s} VDDH VSS slice_off")
    lines += [".ends stand_in", ".subckt slice_off VDDH VSS", "rgp gp VDDH 1", "rgb gb VDDH 1",
              "rgn gn VSS 1", ".ends slice_off"]
    return "\n".join(lines)


# Times (us) against the PWM window: released 1.7 us into it; pwm_h follows PWM from then on.
REL = PWM_ON + 1.7
PWM_H = ((REL + 0.05, REL + 0.1), (PWM_END - 0.2, PWM_END - 0.1))


def run_deck(release_us=REL, falls=None, pwm_h=PWM_H):
    """The bench's deck with the stand-in for osd_core and the bench load; returns the printed
    figures (name = value) as a dict of lists, and the log."""
    if not shutil.which("ngspice"):
        raise RuntimeError("ngspice not found: the deck's measurements cannot be tested")
    with open(DECK) as f:
        text = f.read()
    out, skip = [], False
    for line in text.split("\n"):
        if skip and line.startswith("+"):
            continue
        skip = False
        if line.startswith(".include ip.spice") or line.startswith("xload ") or line.startswith("xtieshape "):
            continue
        if line.startswith("xc "):
            skip = True
            out.append("xc PWM EN0 EN1 EN2 EN3 TST0 TST1 TST2 TST3 FEN BYP CCLK CMPL IBIAS ITREF G0 G1 G2 G3")
            out.append("+ VDDH VDDL 0 stand_in")
            continue
        if line.startswith(".param vddl="):
            line = f".param vdd=3.0\n.param vddl={VDDL}"
        out.append(line)
    deck = "\n".join(out).replace("\n.end\n", "\n" + stand_in(release_us, falls or {}, pwm_h) + "\n.end\n")
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as f:
            f.write(deck)
        proc = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                              timeout=300, env=dict(os.environ, SPICE_NO_DATASEED="1"))
    log = proc.stdout + proc.stderr
    figures = {}
    for m in re.finditer(r"^(\w+) = (\S+)$", log, re.M):
        figures.setdefault(m.group(1), []).append(float(m.group(2)))
    return figures, log


class PowerupSpan(unittest.TestCase):
    def one(self, figures, name):
        self.assertIn(name, figures)
        self.assertEqual(len(figures[name]), 1)
        return figures[name][0]

    def test_nominal(self):
        fig, log = run_deck()
        self.assertAlmostEqual(self.one(fig, "vddl_release"), vddl_at(REL), delta=0.003)
        # The last fall of pwm_h, not its first (0.93 us) nor a rise.
        self.assertAlmostEqual(self.one(fig, "vddl_fall_pwm_h"), vddl_at(PWM_END - 0.1), delta=0.003)
        for name in LATCHES[:-1]:
            self.assertAlmostEqual(self.one(fig, "vddl_fall_" + name), 0.0, delta=0.003)
        self.assertEqual(self.one(fig, "pwm_span"), 1)
        self.assertEqual(self.one(fig, "errors"), 0, log[-2000:])

    def test_release_before_window(self):
        fig, _ = run_deck(release_us=PWM_ON - 0.3)
        self.assertAlmostEqual(self.one(fig, "vddl_release"), vddl_at(PWM_ON - 0.3), delta=0.003)
        self.assertEqual(self.one(fig, "pwm_span"), 0)
        self.assertEqual(self.one(fig, "errors"), 1)

    def test_latch_falls_after_window_either_order(self):
        # The latest fall outside the window, first in the deck's order, then last.
        late, inside = PWM_END + 0.1, PWM_END - 0.3
        for falls, pwm_h, name in (({"en_h0": late}, ((REL + 0.05, inside),), "en_h0"),
                                   ({"en_h0": inside}, ((REL + 0.05, late),), "pwm_h")):
            fig, _ = run_deck(falls=falls, pwm_h=pwm_h)
            self.assertAlmostEqual(self.one(fig, "vddl_fall_" + name), vddl_at(late), delta=0.003)
            self.assertEqual(self.one(fig, "pwm_span"), 0, name)
            self.assertEqual(self.one(fig, "errors"), 1, name)
        # Both inside, either order: no error.
        for falls, pwm_h in (({"en_h0": inside + 0.1}, ((REL + 0.05, inside),)),
                             ({"en_h0": inside}, ((REL + 0.05, inside + 0.1),))):
            fig, _ = run_deck(falls=falls, pwm_h=pwm_h)
            self.assertEqual(self.one(fig, "pwm_span"), 1)
            self.assertEqual(self.one(fig, "errors"), 0)

    def test_latch_falls_before_release(self):
        # Cleared while HOLD was high, before the window: not part of the span.
        fig, _ = run_deck(falls={"tst_h2": TR0 + 1.0})
        self.assertAlmostEqual(self.one(fig, "vddl_fall_tst_h2"), vddl_at(TR0 + 1.0), delta=0.003)
        self.assertEqual(self.one(fig, "pwm_span"), 1)
        self.assertEqual(self.one(fig, "errors"), 0)

    def test_missing_release_fails(self):
        fig, _ = run_deck(release_us=None)
        self.assertNotIn("vddl_release", fig)
        self.assertEqual(self.one(fig, "pwm_span"), 0)
        self.assertGreaterEqual(self.one(fig, "errors"), 1)

    def test_missing_latch_fall_fails(self):
        # A latch never high has no fall: no figure for it, and an error, not a pass.
        fig, _ = run_deck(falls={"tst_h1": None})
        self.assertNotIn("vddl_fall_tst_h1", fig)
        self.assertEqual(self.one(fig, "pwm_span"), 0)
        self.assertGreaterEqual(self.one(fig, "errors"), 2)


if __name__ == "__main__":
    unittest.main()
