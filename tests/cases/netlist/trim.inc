* trim array of the netlist flattening case
.subckt trim_array hold code vdd vss
xdriver vdd code drive vss npn13G2
xcap hold drive cap_cmim w=1.2u l=1.2u
.ends
