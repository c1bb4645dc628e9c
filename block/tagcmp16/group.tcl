# DP and reference groups and dynamic nets that the resizer must leave alone
#
# The four inverters on each output are the FO4 load of the delay bench.
# Protecting them also keeps the port buffers off their outputs, so MISS and
# MISS_REF see exactly FO4.
set ::group_insts {
  leaf0 leaf1 leaf2 leaf3 leaf4 leaf5 leaf6 leaf7 merge
  pchbuf hsinv load0 load1 load2 load3
  ref0 ref1 ref2 ref3 nand_ref
  pchbuf_ref ref_load0 ref_load1 ref_load2 ref_load3
}
set ::group_nets {CLK PCLK E VP PCLK_REF E_REF[0] E_REF[1] E_REF[2] E_REF[3] MISS_REF}

proc protect_group {} {
  set_dont_touch [get_cells $::group_insts]
  set_dont_touch [get_nets $::group_nets]
}

proc release_group {} {
  unset_dont_touch [get_cells $::group_insts]
  unset_dont_touch [get_nets $::group_nets]
}
