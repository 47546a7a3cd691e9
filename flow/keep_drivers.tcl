# =============================================================================
# keep_drivers.tcl          keep the sequencer's kit output drivers
# =============================================================================

# The analog was simulated behind these five buf_4 cells. Mark them
# untouchable before global placement, or the placer removes them as
# synthesis buffers and puts port buffers of its own choice in their place.
# Not earlier: the power grid leaves untouchable cells' supply pins open.
set_dont_touch [get_cells {clk_en_driver dvalid_driver mode_q_driver rst_driver rstb_driver}]
