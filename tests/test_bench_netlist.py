"""bench/spice.py netlist handling: CDL and extracted (klayout-pex form) netlists, instances by
port name. No kit needed."""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import spice  # noqa: E402

CELL = "cml_buf_x1"
CDL = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()

# The form klayout-pex 0.6.12 writes (header, X$ devices with escaped names, Rext/Cext), with the
# ports in another order and a sub! port.
KPEX = r"""*** NGSPICE file created by KLayout-PEX (test text)
.SUBCKT cml_buf_x1 VDD outn outp
+ inn vbias inp VSS sub!
X$1 outn.P0.nSD inp \$5 sub! sg13_lv_nmos w=2e-06 l=1.3e-07 as=1e-13
+ ad=1e-13 ps=1e-06 pd=1e-06
X$2 outn.P1.nSD inp.$1.GatPoly \$5 sub! sg13_lv_nmos w=2e-06 l=1.3e-07
X$3 outp inn \$5 sub! sg13_lv_nmos w=4e-06 l=1.3e-07 ng=2
X$4 \$5 vbias VSS sub! sg13_lv_nmos w=4e-06 l=2.6e-07 ng=2
X$5 outn VDD sub! rppd w=1e-06 l=5.32e-06 ps=0 b=0
X$6 outp VDD sub! rppd w=1e-06 l=5.32e-06 ps=0 b=0
X$7 VSS sub! ptap1 A=6.084e-13 P=3.12e-06
Rext_1 outn outn.P0.nSD 17
Rext_2 outn outn.P1.nSD 17
Rext_3 inp inp.$1.GatPoly 30.5
Cext_1 outn VSUBS 0.5f
Cext_2 outp \$5 0.0117607f
.ENDS cml_buf_x1
"""

# The KLayout LVS writer's form: M and R prefixes, a 2-terminal valued rppd.
LVS = """.SUBCKT cml_buf_x1 inp inn outp outn vbias VDD VSS sub!
M$1 outn inp tail sub! sg13_lv_nmos L=0.13u W=4u
M$2 outp inn tail sub! sg13_lv_nmos L=0.13u W=4u
M$3 tail vbias VSS sub! sg13_lv_nmos L=0.26u W=4u
R$4 outn VDD sub! rppd w=1u l=5.32u ps=0u b=0
R$5 outp VDD 1375.3 rppd w=1u l=5.32u
R$6 VSS sub! ptap1 A=0.6084p P=3.12u
.ENDS
"""


class Cdl(unittest.TestCase):
    def test_cdl_to_spice_ports_and_devices(self):
        # the shipped CDL: bulks on VSS (tie strips), no substrate port
        sp = spice.cdl_to_spice(CDL)
        self.assertEqual(spice.subckt_ports(sp, CELL),
                         ["inp", "inn", "outp", "outn", "vbias", "VDD", "VSS"])
        self.assertIn("XMT tail vbias VSS VSS sg13_lv_nmos", sp)
        # a CDL with its devices on sub! (and a ptap1) gets `sub` as a last port
        old = CDL.replace("VSS sg13_lv_nmos", "sub! sg13_lv_nmos").replace("VDD VSS rppd", "VDD sub! rppd")
        old = old.replace(".ENDS", "RT1 VSS sub! ptap1 A=0.6084p P=3.12u\n.ENDS")
        sp = spice.cdl_to_spice(old)
        self.assertEqual(spice.subckt_ports(sp, CELL),
                         ["inp", "inn", "outp", "outn", "vbias", "VDD", "VSS", "sub"])
        self.assertIn("XMT tail vbias VSS sub sg13_lv_nmos", sp)
        for ln in sp.splitlines():
            if not ln.startswith("*"):
                self.assertNotIn("sub!", ln)

    def test_tail_device_read(self):
        mt = spice.cdl_device(CDL, "MT", CELL)
        self.assertEqual(mt["model"], "sg13_lv_nmos")
        self.assertEqual(mt["nodes"][1], "vbias")
        for k in ("w", "l", "ng"):
            self.assertIn(k, mt["params"])


class Extracted(unittest.TestCase):
    def test_kpex_form(self):
        sp = spice.extracted_to_spice(KPEX, CELL)
        ports = spice.subckt_ports(sp, CELL)
        self.assertEqual(ports, ["VDD", "outn", "outp", "inn", "vbias", "inp", "VSS", "sub_b"])
        body = [ln for ln in sp.splitlines() if ln and not ln.startswith("*")]
        for ln in body:
            self.assertNotIn("\\", ln)
            self.assertNotIn("$", ln)
            self.assertNotIn("!", ln)
            self.assertFalse(ln.startswith("+"))
        self.assertIn("X_d5 outn VDD sub_b rppd", sp)
        self.assertIn("Cext_1 outn sub_b 0.5f", sp)          # VSUBS, not a port: the substrate
        self.assertIn("X_d1 outn.P0.nSD inp _d5 sub_b sg13_lv_nmos w=2e-06 l=1.3e-07 as=1e-13 ad=1e-13", sp)

    def test_lvs_writer_form(self):
        sp = spice.extracted_to_spice(LVS, CELL)
        self.assertIn("XM_d1 outn inp tail sub_b sg13_lv_nmos", sp)
        self.assertIn("XR_d4 outn VDD sub_b rppd", sp)
        self.assertIn("XR_d5 outp VDD sub_b rppd w=1u l=5.32u", sp)   # value dropped, bulk added
        self.assertIn("* R$6 VSS sub! ptap1", sp)

    def test_unknown_line_refused(self):
        with self.assertRaises(ValueError):
            spice.extracted_to_spice(".SUBCKT cml_buf_x1 a b\nQ1 a b c npn\n.ENDS\n", CELL)
        with self.assertRaises(ValueError):
            spice.extracted_to_spice(".SUBCKT cml_buf_x1 a b\n.include x\n.ENDS\n", CELL)

    def test_missing_subckt(self):
        with self.assertRaises(ValueError):
            spice.subckt_ports(KPEX, "other_cell")


class InstanceByName(unittest.TestCase):
    conn = dict(inp="a", inn="b", outp="c", outn="d", vbias="vb", VDD="vdd", VSS="0", sub="0")

    def test_same_connection_any_port_order(self):
        for text, fmt in ((CDL, "cdl"), (KPEX, "spice"), (LVS, "spice")):
            sp = spice.cdl_to_spice(text) if fmt == "cdl" else spice.extracted_to_spice(text, CELL)
            ports = spice.subckt_ports(sp, CELL)
            line = spice.instance("u", CELL, ports, self.conn)
            nodes = line.split()[1:-1]
            got = {p.lower(): n for p, n in zip(ports, nodes)}
            for k, v in self.conn.items():
                subs = [p.lower() for p in ports if p.lower().startswith("sub")]
                if k == "sub" and not subs:
                    continue  # no substrate port (the shipped CDL): the key may go unused
                key = k.lower() if k != "sub" else subs[0]
                self.assertEqual(got[key], v, f"{fmt}: {k}")

    def test_unconnected_or_unknown_port_fails(self):
        ports = spice.subckt_ports(spice.cdl_to_spice(CDL), CELL)
        c = dict(self.conn)
        del c["vbias"]
        with self.assertRaises(ValueError):
            spice.instance("u", CELL, ports, c)
        c = dict(self.conn, extra="x")
        with self.assertRaises(ValueError):
            spice.instance("u", CELL, ports, c)


if __name__ == "__main__":
    unittest.main()
