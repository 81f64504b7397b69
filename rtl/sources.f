rtl/menip_pkg.sv
rtl/menip_sync.sv
rtl/menip_reset_sync.sv
rtl/menip_window.sv
rtl/menip_zq.sv
rtl/menip_train.sv
rtl/menip_tx.sv
rtl/menip_rx.sv
rtl/menip_logic.sv
