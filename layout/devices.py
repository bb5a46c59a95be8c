# Run as: klayout -zz -r layout/devices.py -rd out=build/devices/devices.gds
# KLAYOUT_PATH must hold the kit's klayout folder so that library SG13_dev loads.
import pya

# CELL NAME, PCELL, PARAMETERS
# PCell parameters are strings with units, as the kit's forms give them.
DEVICES = [
    ("trsw_nmos", "nmos", {"w": "14u", "l": "0.13u", "ng": "7"}),
    ("trsw_rgate", "rhigh", {"w": "0.5u", "l": "5u", "b": "0"}),
    ("trsw_rant", "rhigh", {"w": "0.5u", "l": "20u", "b": "0"}),
    ("trsw_rsrc", "rppd", {"w": "1u", "l": "0.8u", "b": "0"}),
    ("trsw_cres", "cmim", {"w": "20.4u", "l": "20.4u"}),
    ("trsw_cdc", "cmim", {"w": "20u", "l": "20u"}),
    ("lna1_q1", "npn13G2", {"Nx": "5"}),
    ("lna1_q2", "npn13G2", {"Nx": "7"}),
    ("lna1_rb", "rppd", {"w": "1u", "l": "3.7u", "b": "0"}),
    ("lna1_ccas", "cmim", {"w": "20u", "l": "20u"}),
    ("lna1_rcas", "rppd", {"w": "4.97u", "l": "0.5u", "b": "0"}),
    ("bias_q", "npn13G2", {"Nx": "1"}),
    ("bias_rdeg", "rppd", {"w": "0.5u", "l": "15u", "b": "0"}),
    ("bias_pmos", "pmosHV", {"w": "1020u", "l": "1u", "ng": "51"}),
    ("bias_ntap", "ntap1", {"w": "71.6u", "l": "1u"}),
    ("bias_rr1", "rppd", {"w": "0.5u", "l": "9.65u", "b": "0"}),
    ("bias_rr3h", "rppd", {"w": "0.5u", "l": "5.67u", "b": "0"}),
    ("bias_rr3l", "rppd", {"w": "0.5u", "l": "3.19u", "b": "0"}),
    ("bias_rer1", "rppd", {"w": "45.98u", "l": "0.5u", "b": "0"}),
    ("bias_rer3h", "rppd", {"w": "68.965u", "l": "0.5u", "b": "0"}),
    ("bias_rer3l", "rppd", {"w": "0.675u", "l": "0.585u", "b": "0"}),
    ("bias_rcas1", "rppd", {"w": "0.5u", "l": "18u", "b": "0"}),
    ("bias_rcas2", "rppd", {"w": "0.5u", "l": "4.6u", "b": "0"}),
    ("bias_cb", "cmim", {"w": "20u", "l": "20u"}),
    ("bias_cbal", "cmim", {"w": "4.5u", "l": "4.5u"}),
    ("gainmode_mnl", "nmos", {"w": "3.9u", "l": "0.13u", "ng": "1"}),
    ("gainmode_mnh", "nmos", {"w": "14.35u", "l": "0.13u", "ng": "7"}),
    ("lna2_q", "npn13G2", {"Nx": "2"}),
    ("lna2_qbl", "npn13G2", {"Nx": "4"}),
    ("lna2_cich", "cmim", {"w": "9u", "l": "9u"}),
    ("lna2_cblk", "cmim", {"w": "9u", "l": "9u"}),
    ("lna2_cdrv", "cmim", {"w": "5.5u", "l": "5.5u"}),
    ("lna2_ccas", "cmim", {"w": "20u", "l": "20u"}),
    ("lna2_cdamp", "cmim", {"w": "10u", "l": "10u"}),
    ("lna2_cout1", "cmim", {"w": "2.56u", "l": "2.56u"}),
    ("lna2_cout2", "cmim", {"w": "4.36u", "l": "4.36u"}),
    ("lna2_rdeg", "rppd", {"w": "4u", "l": "0.56u", "b": "0"}),
    ("lna2_rb", "rppd", {"w": "1u", "l": "3.7u", "b": "0"}),
    ("lna2_rgl", "rppd", {"w": "0.5u", "l": "70u", "b": "0"}),
    ("lna2_rsw", "rhigh", {"w": "0.5u", "l": "10u", "b": "0"}),
    ("lna2_rdrv", "rppd", {"w": "6u", "l": "0.5u", "b": "0"}),
    ("lna2_rswo", "rppd", {"w": "0.5u", "l": "3.5u", "b": "0"}),
    ("lna2_rbbl", "rppd", {"w": "2u", "l": "3.19u", "b": "0"}),
    ("lna2_rebl", "rppd", {"w": "2.95u", "l": "0.585u", "b": "0"}),
    ("lna2_rcas", "rppd", {"w": "13.5u", "l": "0.5u", "b": "0"}),
    ("lna2_rdamp", "rppd", {"w": "2u", "l": "3.2u", "b": "0"}),
    ("lna2_mdrv", "nmos", {"w": "20u", "l": "0.13u", "ng": "10"}),
]


def main():
    output = globals().get("out")
    if not output:
        raise SystemExit("devices.py: give -rd out=PATH")
    if pya.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("devices.py: library SG13_dev is not loaded; set KLAYOUT_PATH to the kit's klayout folder")

    layout = pya.Layout()
    layout.dbu = 0.001
    for name, pcell, parameters in DEVICES:
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise SystemExit(f"devices.py: no PCell {pcell} in SG13_dev")
        cell = layout.create_cell(name)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        if cell.bbox().empty():
            raise SystemExit(f"devices.py: {pcell} {parameters} drew nothing")

    # Library proxies left behind by flattening are dropped before writing.
    for index in [c.cell_index() for c in layout.each_cell() if c.name not in {d[0] for d in DEVICES}]:
        layout.delete_cell(index)
    layout.write(output)


main()
