"""Liberty view, one file per corner, a function of the characterization record of that corner
(benches/timing.py); nothing here is estimated.

NLDM tables: clock-to-DOUT and DOUT transition against CLK slew x DOUT load; setup and hold
against data slew x CLK slew on the grid the benches measured (a scalar on a 1 x 1 grid: today). Slews are 20-80 % (the benches' linear ramps times SLEW_OF_RAMP).
The supplies are pg_pins with a voltage_map; every signal pin names them. Internal power on CLK is
the energy of one access (read: CE & !WE, write: CE & WE) drawn from VDD, without the charge of
the external DOUT load. max_capacitance on DOUT is the smaller of the load at which the slowest
corner still meets the access-time limit of the specification and the load at which the slowest
DOUT transition reaches default_max_transition (the same in every corner's file,
benches/timing.py max_load_ff). min_period is the characterization's own (timing.clock_limits),
the figure the datasheet quotes.
"""
from __future__ import annotations

from pathlib import Path

from ..benches.timing import SLEW_OF_RAMP, max_transition_ns, netlist_name
from ..description import Bank

DELAY_T = "zalvo_clk_slew_x_load"
CONSTRAINT_T = "zalvo_data_slew_x_clk_slew"


def file_name(bank: Bank, corner: str) -> str:
    return f"{bank.name}_{corner.replace('.', 'p').replace('-', 'm')}.lib"


def _num(v: float) -> str:
    return f"{v:.4f}"


def _index(values) -> str:
    return '"' + ", ".join(_num(v) for v in values) + '"'


def _table(kind: str, template: str, rows, pad: str) -> str:
    body = f", \\\n{pad}         ".join('"' + ", ".join(_num(v) for v in r) + '"' for r in rows)
    return f"{pad}{kind} ({template}) {{\n{pad}  values ({body}) ;\n{pad}}}\n"


def _bus(name: str, width: int) -> str:
    return (f"  type ({name}) {{\n    base_type : array ;\n    data_type : bit ;\n"
            f"    bit_width : {width} ;\n    bit_from : {width - 1} ;\n    bit_to : 0 ;\n"
            f"    downto : true ;\n  }}\n")


def _supplies() -> str:
    return "      related_power_pin : VDD ;\n      related_ground_pin : VSS ;\n"


def _constraint(kind: str, tab: dict) -> str:
    """Setup or hold against CLK: a table over data slew x CLK slew, a scalar on a 1 x 1 grid."""
    pad = "        "
    body = ""
    for name in ("rise", "fall"):
        rows = tab[name]
        if len(rows) == 1 and len(rows[0]) == 1:
            body += f"{pad}{name}_constraint (scalar) {{ values (\"{_num(rows[0][0])}\") ; }}\n"
        else:
            body += _table(f"{name}_constraint", CONSTRAINT_T, rows, pad)
    return (f"      timing () {{\n        related_pin : \"CLK\" ;\n"
            f"        timing_type : {kind}_rising ;\n" + body + "      }\n")


def _input_pin(kind: str, name: str, cap_pf: float, ch: dict, cls: str, bus_type: str = "") -> str:
    body = (("      bus_type : " + bus_type + " ;\n" if bus_type else "")
            + f"      direction : input ;\n      capacitance : {cap_pf:.5f} ;\n" + _supplies()
            + _constraint("setup", ch["setup_table"][cls])
            + _constraint("hold", ch["hold_table"][cls]))
    return f"    {kind} ({name}) {{\n{body}    }}\n"


def _leakage_states(ch: dict, bits: int) -> str:
    """Idle leakage per output state (benches/timing.py DOUT_STATES): the output drivers leak
    through their p device while DOUT = 0. cell_leakage_power is the worse state."""
    out = ""
    for state, uw in ch.get("leakage_states_uw", {}).items():
        level = state.split("=")[1]
        when = " & ".join(f"{'' if level == '1' else '!'}DOUT[{i}]" for i in range(bits))
        out += (f"    leakage_power () {{\n      when : \"{when}\" ;\n"
                f"      value : {uw:.6f} ;\n    }}\n")
    return out


def _access_energy(ch: dict) -> str:
    out = ""
    for when, key in (("CE & !WE", "read_energy_pj"), ("CE & WE", "write_energy_pj")):
        out += (f"      internal_power () {{\n        when : \"{when}\" ;\n"
                f"        rise_power (scalar) {{ values (\"{_num(ch[key])}\") ; }}\n"
                f"        fall_power (scalar) {{ values (\"0.0000\") ; }}\n      }}\n")
    return out


def leakage(ch: dict, bits: int) -> str:
    """The cell's leakage statements (idle, CLK low; zalvo.benches.timing.leakage): the worse
    DOUT state as cell_leakage_power, and each state on its own."""
    return f"    cell_leakage_power : {ch['leakage_uw']:.6f} ;\n" + _leakage_states(ch, bits)


def write(bank: Bank, corner: str, ch: dict, out_dir: Path) -> Path:
    """ch: the characterization record of one corner."""
    c = ch["corner"]
    n, b = bank.addr_bits, bank.bits
    cap = {k: v / 1000 for k, v in ch["pin_cap_ff"].items()}   # fF -> pF
    lut = ch["dout_table"]
    clk_slew = [r * SLEW_OF_RAMP for r in lut["clk_ramp_ns"]]
    loads = [x / 1000 for x in lut["load_ff"]]
    data_slew = [r * SLEW_OF_RAMP for r in ch["data_ramp_ns"]]
    setup_clk_slew = [r * SLEW_OF_RAMP for r in ch["setup_clk_ramp_ns"]]
    lib = f"{bank.name}_{corner}"
    t = []
    sh = ("judged on the schematic bank" if "window_tests" in ch else
          "the input latches' instants on the schematic periphery, not judged on the bank")
    if "window_tests" in ch and None in [v for tab in ch["window_tests"].values()
                                         for k in tab.values() for e in k.values()
                                         for row in e for v in row]:
        sh += ";\n   ADDR with one bit alone NOT judged at every slew\n   (zalvo spec --unmet)"
    t.append(f"/* {bank.name}: Zalvo 8T SRAM, {bank.words} words x {b} bits, corner {corner}.\n"
             f"   Measured by zalvo benches (ngspice, kit PSP models). Setup/hold:\n"
             f"   {sh}. Pins on the schematic periphery; clock-to-DOUT and\n"
             f"   access energy on the {netlist_name(ch)} netlist. Slews 20-80 %. Internal power:\n"
             f"   energy per access drawn from VDD, DOUT load charge excluded. VDD here is the\n"
             f"   macro's own 2.0-3.6 V rail. */\n")
    t.append(f"library ({lib}) {{\n  delay_model : table_lookup ;\n  time_unit : \"1ns\" ;\n"
             f"  voltage_unit : \"1V\" ;\n  current_unit : \"1uA\" ;\n"
             f"  capacitive_load_unit (1, pf) ;\n  pulling_resistance_unit : \"1kohm\" ;\n"
             f"  leakage_power_unit : \"1uW\" ;\n"
             f"  nom_process : 1 ;\n  nom_voltage : {c['vdd']} ;\n  nom_temperature : {c['temp']} ;\n"
             f"  voltage_map (VDD, {c['vdd']}) ;\n  voltage_map (VSS, 0.0) ;\n"
             f"  operating_conditions ({corner}) {{\n    process : 1 ;\n    voltage : {c['vdd']} ;\n"
             f"    temperature : {c['temp']} ;\n  }}\n  default_operating_conditions : {corner} ;\n"
             f"  input_threshold_pct_rise : 50 ;\n  input_threshold_pct_fall : 50 ;\n"
             f"  output_threshold_pct_rise : 50 ;\n  output_threshold_pct_fall : 50 ;\n"
             f"  slew_lower_threshold_pct_rise : 20 ;\n  slew_upper_threshold_pct_rise : 80 ;\n"
             f"  slew_lower_threshold_pct_fall : 20 ;\n  slew_upper_threshold_pct_fall : 80 ;\n"
             f"  slew_derate_from_library : 1.0 ;\n"
             f"  default_max_transition : {_num(max_transition_ns(ch))} ;\n"
             f"  lu_table_template ({DELAY_T}) {{\n"
             f"    variable_1 : input_net_transition ;\n"
             f"    variable_2 : total_output_net_capacitance ;\n"
             f"    index_1 ({_index(clk_slew)}) ;\n    index_2 ({_index(loads)}) ;\n  }}\n")
    if len(data_slew) * len(setup_clk_slew) > 1:
        t.append(f"  lu_table_template ({CONSTRAINT_T}) {{\n"
                 f"    variable_1 : constrained_pin_transition ;\n"
                 f"    variable_2 : related_pin_transition ;\n"
                 f"    index_1 ({_index(data_slew)}) ;\n    index_2 ({_index(setup_clk_slew)}) ;\n"
                 f"  }}\n")
    t.append(_bus("addr_bus", n) + _bus("data_bus", b))
    t.append(f"  cell ({bank.name}) {{\n    area : {ch.get('area_um2', 0):.2f} ;\n"
             f"    is_macro_cell : true ;\n    dont_use : true ;\n    dont_touch : true ;\n"
             f"    interface_timing : true ;\n"
             + leakage(ch, b) +
             f"    pg_pin (VDD) {{ voltage_name : VDD ; pg_type : primary_power ; }}\n"
             f"    pg_pin (VSS) {{ voltage_name : VSS ; pg_type : primary_ground ; }}\n")
    t.append(f"    pin (CLK) {{\n      direction : input ;\n      clock : true ;\n"
             f"      capacitance : {cap['clk']:.5f} ;\n" + _supplies() +
             f"      min_pulse_width_high : {ch['pulse_ns']:.4f} ;\n"
             f"      min_pulse_width_low : {ch['min_low_ns']:.4f} ;\n"
             f"      min_period : {ch['min_period_ns']:.4f} ;\n" + _access_energy(ch) + "    }\n")
    t.append(_input_pin("pin", "CE", cap["ce"], ch, "ce"))
    t.append(_input_pin("pin", "WE", cap["we"], ch, "we"))
    t.append(_input_pin("bus", "ADDR", cap["addr"], ch, "addr", "addr_bus"))
    t.append(_input_pin("bus", "DIN", cap["din"], ch, "din", "data_bus"))
    pad = "        "
    t.append(f"    bus (DOUT) {{\n      bus_type : data_bus ;\n      direction : output ;\n"
             f"      max_capacitance : {ch['max_load_ff'] / 1000:.5f} ;\n" + _supplies() +
             f"      timing () {{\n        related_pin : \"CLK\" ;\n"
             f"        timing_type : rising_edge ;\n"
             + _table("cell_rise", DELAY_T, lut["delay_rise"], pad)
             + _table("cell_fall", DELAY_T, lut["delay_fall"], pad)
             + _table("rise_transition", DELAY_T, lut["slew_rise"], pad)
             + _table("fall_transition", DELAY_T, lut["slew_fall"], pad)
             + "      }\n    }\n")
    t.append("  }\n}\n")
    path = out_dir / file_name(bank, corner)
    path.write_text("".join(t))
    return path
