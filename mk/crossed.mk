# crossed corners of the blocks' short benches, outside CI (about 3 CPU hours with the amplifier's trim sweep)
CROSSED := ss_cold_hv,ff_hot_lv,ss_cold_lrc,ss_hot_lrc,ff_cold_hrc,sf_cold,sf_hot,fs_cold,fs_hot

.PHONY: crossed
crossed: $(BIN)/amp_post $(BIN)/bench_post
	mkdir -p runs
	for bench in vref slicer amp des_timing drv c2c ser_timing xtalk dline; do \
	  signoff sim benches/crossed_corners.toml $$bench --corner $(CROSSED) -j $(JOBS); \
	done | tee runs/crossed_corners.txt
