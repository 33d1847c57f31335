#!/usr/bin/env python3
"""flow/gate_logic.py on a typed routed netlist, its wire loads in SPEF (wire_loads.txt) and a kit port list
(tests/cases/flow/gate)."""
import contextlib
import importlib.util
import io
import os
import shutil
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
CASE = os.path.join(HERE, "cases", "flow", "gate")
spec = importlib.util.spec_from_file_location(
    "gate_logic", os.path.join(HERE, "..", "flow", "gate_logic.py"))
gate_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gate_logic)


class GateLogic(unittest.TestCase):
    def setUp(self):
        self.root = tempfile.mkdtemp()
        shutil.copytree(CASE, self.root, dirs_exist_ok=True)

    def tearDown(self):
        shutil.rmtree(self.root)

    def path(self, name):
        return os.path.join(self.root, name)

    def text(self, name):
        with open(self.path(name)) as f:
            return f.read()

    def write(self, name, text):
        with open(self.path(name), "w") as f:
            f.write(text)

    def netlist(self):
        return gate_logic.ldo_logic(self.text("routed_netlist.v"), self.text("wire_loads.txt"),
                                    self.text("cells.spice")).splitlines()

    def assert_fails(self):
        with self.assertRaises(gate_logic.NetlistError):
            self.netlist()
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            status = gate_logic.main([self.path("routed_netlist.v"), self.path("wire_loads.txt"),
                                      self.path("cells.spice"), self.path("out.spice")])
        self.assertEqual(status, 1)
        self.assertFalse(os.path.exists(self.path("out.spice")))

    # known answers
    def test_cells_follow_the_kit_s_pin_order_on_vin_and_vss(self):
        lines = self.netlist()
        self.assertIn("Xen_meta__DFF_PN0_ CLK n_net n_net1 VSS VSS VIN VIN n_en_meta sky130_fd_sc_hd__dfrtp_1",
                      lines)
        self.assertIn("Xinput2 EN VSS VSS VIN VIN n_net1 sky130_fd_sc_hd__buf_2", lines)
        self.assertIn("Xlows_0___DFFE_PN0P_ CLK CMP n_net1 VSS VSS VIN VIN n_lows_0_ sky130_fd_sc_hd__dfrtp_1",
                      lines)

    def test_ports_keep_d_cosim_s_vector_order(self):
        lines = self.netlist()
        self.assertEqual(lines[2], ".subckt ldo_logic VIN VSS EN CLK CMP BIAS_EN PRE LOOP_EN SC_RUN CMP_EN PGOOD")
        self.assertIn("Xbias_en n_out_5_ VSS VSS VIN VIN BIAS_EN sky130_fd_sc_hd__buf_2", lines)
        self.assertIn("Xpgood n_out_0_ VSS VSS VIN VIN PGOOD sky130_fd_sc_hd__buf_2", lines)
        self.assertIn("Xcmp_en n_out_1_ VSS VSS VIN VIN CMP_EN sky130_fd_sc_hd__buf_2", lines)

    def test_pre_is_inverted_once(self):
        lines = self.netlist()
        self.assertIn("Xpre_n n_out_4_ VSS VSS VIN VIN pre_a sky130_fd_sc_hd__inv_1", lines)
        self.assertIn("Xpre pre_a VSS VSS VIN VIN PRE sky130_fd_sc_hd__buf_2", lines)
        self.assertEqual(sum("pre_a" in line for line in lines), 2)

    def test_wire_capacitance_in_femtofarads(self):
        lines = self.netlist()
        self.assertIn("Cw_net1 n_net1 VSS 6.95f", lines)
        self.assertIn("Cw_in_0_ CLK VSS 3.7f", lines)
        self.assertIn("Cw_lows_0_ n_lows_0_ VSS 0.5f", lines)

    def test_tie_high_pulls_to_vin(self):
        self.assertIn("Ren_meta__DFF_PN0__1_hi n_net VIN 4.69", self.netlist())

    def test_capacitance_unit_of_femtofarads_is_read(self):
        self.write("wire_loads.txt", self.text("wire_loads.txt").replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))
        self.assertIn("Cw_net1 n_net1 VSS 0.00695f", self.netlist())

    # missing or garbled input
    def test_net_without_parasitics_fails(self):
        self.write("wire_loads.txt", self.text("wire_loads.txt").replace("*D_NET *2 0.00695\n*END\n", ""))
        self.assert_fails()

    def test_spef_net_unknown_to_the_netlist_fails(self):
        self.write("wire_loads.txt", self.text("wire_loads.txt").replace("*4 net\n", "*4 stray\n"))
        self.assert_fails()

    def test_spef_without_unit_fails(self):
        self.write("wire_loads.txt", self.text("wire_loads.txt").replace("*C_UNIT 1 PF\n", ""))
        self.assert_fails()

    def test_cell_missing_from_the_kit_fails(self):
        self.write("cells.spice", self.text("cells.spice").replace("sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__dfxtp_1"))
        self.assert_fails()

    def test_unknown_pin_fails(self):
        self.write("routed_netlist.v", self.text("routed_netlist.v").replace(".RESET_B(net1),\n    .Q(en_meta)",
                                                                 ".SET_B(net1),\n    .Q(en_meta)"))
        self.assert_fails()

    def test_unreadable_instance_fails(self):
        self.write("routed_netlist.v", self.text("routed_netlist.v").replace("output9 (", "output9 ;("))
        self.assert_fails()

    def test_assign_fails(self):
        self.write("routed_netlist.v", self.text("routed_netlist.v").replace("endmodule", " assign out[5] = en_meta;\nendmodule"))
        self.assert_fails()

    def test_output_port_left_unconnected_fails(self):
        self.write("routed_netlist.v", self.text("routed_netlist.v").replace(".X(out[5])", ".X(spare)"))
        self.assert_fails()

    def test_missing_netlist_fails(self):
        os.remove(self.path("routed_netlist.v"))
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            status = gate_logic.main([self.path("routed_netlist.v"), self.path("wire_loads.txt"),
                                      self.path("cells.spice"), self.path("out.spice")])
        self.assertEqual(status, 1)
        self.assertIn("cannot read", err.getvalue())


if __name__ == "__main__":
    unittest.main()
