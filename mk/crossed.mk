# every bench of culvo_cross at all nine crossings, by hand (about two CPU hours)
CROSSED := ss_cold_hv,ff_hot_lv,ss_cold_lrc,ss_hot_lrc,ff_cold_hrc,sf_cold,sf_hot,fs_cold,fs_hot
CROSSED_BENCHES := vref slicer amp des_timing drv xtalk c2c dline ser_timing

.PHONY: crossed
crossed: $(BIN)/amp_post $(BIN)/bench_post
	mkdir -p build
	for bench in $(CROSSED_BENCHES); do \
	  signoff sim signoff/culvo_cross.toml $$bench --corner $(CROSSED) -j $(JOBS); \
	done | tee build/crossed_corners.txt
