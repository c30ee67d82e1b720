"""Liberty view, one file per corner, from the characterization data (benches/timing.py).

Scalar tables: the figures are measured at one input slew (the benches' 0.2 ns edges) and one DOUT
load (benches/bank.py LOAD_FF); the file says so. Nothing here is estimated.
"""
from __future__ import annotations

from pathlib import Path

from ..benches.bank import EDGE_NS, LOAD_FF
from ..description import Bank


def file_name(bank: Bank, corner: str) -> str:
    return f"{bank.name}_{corner.replace('.', 'p').replace('-', 'm')}.lib"


def _bus(name: str, width: int) -> str:
    return (f"  type ({name}) {{\n    base_type : array ;\n    data_type : bit ;\n"
            f"    bit_width : {width} ;\n    bit_from : {width - 1} ;\n    bit_to : 0 ;\n"
            f"    downto : true ;\n  }}\n")


def _constraint(kind: str, rise: float, fall: float) -> str:
    return (f"      timing () {{\n        related_pin : \"CLK\" ;\n"
            f"        timing_type : {kind}_rising ;\n"
            f"        rise_constraint (scalar) {{ values (\"{rise:.4f}\") ; }}\n"
            f"        fall_constraint (scalar) {{ values (\"{fall:.4f}\") ; }}\n      }}\n")


def _input_pin(kind: str, name: str, cap_pf: float, ch: dict, cls: str) -> str:
    s, h = ch["setup"][cls], ch["hold"][cls]
    body = (f"      direction : input ;\n      capacitance : {cap_pf:.5f} ;\n"
            + _constraint("setup", s["rise"], s["fall"]) + _constraint("hold", h["rise"], h["fall"]))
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


def write(bank: Bank, corner: str, ch: dict, out_dir: Path) -> Path:
    """ch: the characterization record of one corner."""
    c = ch["corner"]
    n, b = bank.addr_bits, bank.bits
    cap = {k: v / 1000 for k, v in ch["pin_cap_ff"].items()}   # fF -> pF
    lib = f"{bank.name}_{corner}"
    t = []
    t.append(f"/* {bank.name}: Zalvo 8T SRAM, {bank.words} words x {b} bits, corner {corner}.\n"
             f"   Measured by zalvo benches (ngspice, kit PSP models): setup/hold and pins on the\n"
             f"   schematic periphery, clock-to-DOUT by the march on the {ch['view']} netlist.\n"
             f"   Input edges {EDGE_NS} ns, DOUT load {LOAD_FF} fF: scalar tables. */\n")
    t.append(f"library ({lib}) {{\n  delay_model : table_lookup ;\n  time_unit : \"1ns\" ;\n"
             f"  voltage_unit : \"1V\" ;\n  current_unit : \"1uA\" ;\n"
             f"  capacitive_load_unit (1, pf) ;\n  pulling_resistance_unit : \"1kohm\" ;\n"
             f"  leakage_power_unit : \"1uW\" ;\n"
             f"  nom_process : 1 ;\n  nom_voltage : {c['vdd']} ;\n  nom_temperature : {c['temp']} ;\n"
             f"  operating_conditions ({corner}) {{\n    process : 1 ;\n    voltage : {c['vdd']} ;\n"
             f"    temperature : {c['temp']} ;\n  }}\n  default_operating_conditions : {corner} ;\n"
             f"  input_threshold_pct_rise : 50 ;\n  input_threshold_pct_fall : 50 ;\n"
             f"  output_threshold_pct_rise : 50 ;\n  output_threshold_pct_fall : 50 ;\n"
             f"  slew_lower_threshold_pct_rise : 20 ;\n  slew_upper_threshold_pct_rise : 80 ;\n"
             f"  slew_lower_threshold_pct_fall : 20 ;\n  slew_upper_threshold_pct_fall : 80 ;\n"
             f"  default_max_transition : 5 ;\n")
    t.append(_bus("addr_bus", n) + _bus("data_bus", b))
    t.append(f"  cell ({bank.name}) {{\n    area : {ch.get('area_um2', 0):.2f} ;\n"
             f"    is_macro_cell : true ;\n    dont_use : true ;\n    dont_touch : true ;\n"
             f"    interface_timing : true ;\n"
             f"    cell_leakage_power : {ch['leakage_uw']:.6f} ;\n"
             + _leakage_states(ch, b) +
             f"    pg_pin (VDD) {{ voltage_name : VDD ; pg_type : primary_power ; }}\n"
             f"    pg_pin (VSS) {{ voltage_name : VSS ; pg_type : primary_ground ; }}\n")
    t.append(f"    pin (CLK) {{\n      direction : input ;\n      clock : true ;\n"
             f"      capacitance : {cap['clk']:.5f} ;\n"
             f"      min_pulse_width_high : {ch['pulse_ns']:.4f} ;\n"
             f"      min_pulse_width_low : {ch['min_low_ns']:.4f} ;\n"
             f"      min_period : {ch['min_period_ns']:.4f} ;\n    }}\n")
    t.append(_input_pin("pin", "CE", cap["ce"], ch, "ce"))
    t.append(_input_pin("pin", "WE", cap["we"], ch, "we"))
    t.append(_input_pin("bus", "ADDR", cap["addr"], ch, "addr").replace(
        "direction : input ;", "bus_type : addr_bus ;\n      direction : input ;", 1))
    t.append(_input_pin("bus", "DIN", cap["din"], ch, "din").replace(
        "direction : input ;", "bus_type : data_bus ;\n      direction : input ;", 1))
    t.append(f"    bus (DOUT) {{\n      bus_type : data_bus ;\n      direction : output ;\n"
             f"      timing () {{\n        related_pin : \"CLK\" ;\n"
             f"        timing_type : rising_edge ;\n"
             f"        cell_rise (scalar) {{ values (\"{ch['rise_ns']:.4f}\") ; }}\n"
             f"        cell_fall (scalar) {{ values (\"{ch['fall_ns']:.4f}\") ; }}\n"
             f"        rise_transition (scalar) {{ values (\"{ch['dout_slew_ns']:.4f}\") ; }}\n"
             f"        fall_transition (scalar) {{ values (\"{ch['dout_slew_ns']:.4f}\") ; }}\n"
             f"      }}\n    }}\n")
    t.append("  }\n}\n")
    path = out_dir / file_name(bank, corner)
    path.write_text("".join(t))
    return path
