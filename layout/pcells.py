# Writes the kit's PCells that the core uses into one GDS library, one cell a variant.
# Run by klayout -zz with KLAYOUT_PATH on the kit's libs.tech/klayout; $out names the file.
import pya

VARIANTS = {
    "npn": ("npn13G2", {"Nx": 1}),
    "r_emitter": ("rppd", {"w": "2u", "l": "1.28u", "b": 0}),
    "r_base": ("rppd", {"w": "0.5u", "l": "3.59u", "b": 0}),
    "c_bypass": ("cmim", {"w": "20u", "l": "20u"}),
    "c_input": ("cmim", {"w": "14u", "l": "14u"}),
    "tap": ("ptap1", {"w": "1u", "l": "1u"}),
    "well_tap": ("ntap1", {"w": "1u", "l": "1u"}),
    "c_cascode": ("cmim", {"w": "40u", "l": "40u"}),
    "c_replica": ("cmim", {"w": "20u", "l": "20u"}),
    "c_bus": ("cmim", {"w": "30u", "l": "30u"}),
    "r_cascode": ("rppd", {"w": "2u", "l": "0.5u", "b": 0}),
    "r_damp": ("rppd", {"w": "40u", "l": "0.5u", "b": 0}),
    "n_switch": ("nmos", {"w": "2u", "l": "0.13u"}),
    "n_inverter": ("nmos", {"w": "0.5u", "l": "0.13u"}),
    "p_inverter": ("pmos", {"w": "1u", "l": "0.13u"}),
    "via_poly": ("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1}),
    "via_m2_m3": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal3", "vn_columns": 2, "vn_rows": 2}),
    "via_m2_m4": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal4", "vn_columns": 2, "vn_rows": 2}),
    "via_m1_m2": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 2, "vn_rows": 2}),
    "via_m1_m5": ("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
    "via_m2_m5": ("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}),
    "via_m1_t1": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                "vt1_columns": 1, "vt1_rows": 1}),
    "via_m2_t1": ("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                                "vt1_columns": 1, "vt1_rows": 1}),
    "via_m1_t2": ("via_stack", {"b_layer": "Metal1", "t_layer": "TopMetal2", "vn_columns": 2, "vn_rows": 2,
                                "vt1_columns": 1, "vt1_rows": 1, "vt2_columns": 1, "vt2_rows": 1}),
    "via_t1_t2": ("via_stack", {"b_layer": "TopMetal1", "t_layer": "TopMetal2", "vt2_columns": 1, "vt2_rows": 1}),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
library = pya.Library.library_by_name("SG13_dev")
for name, (pcell, params) in VARIANTS.items():
    device = layout.create_cell(pcell, "SG13_dev", params)
    holder = layout.create_cell(name)
    holder.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    holder.flatten(True)

for cell in list(layout.each_cell()):
    if cell.name not in VARIANTS:
        layout.delete_cell(cell.cell_index())
layout.write(out)
