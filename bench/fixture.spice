* ============================================================================
* fixture.spice  -  biases, pixel, column line and ADC load
* ============================================================================

* ---------------------------------------------------------------------------
* Pixel supply, references and biases
* ---------------------------------------------------------------------------

* Both bench currents follow bench_current (uA), so a row can move them
* together by 20% as a plain on-chip reference would.
.param bench_current = 1

vpix     vpix     0 {vdd}
vref     vref_src 0 0.45
rref     vref_src vref 1k
iisink   vdda     isink {bench_current * 1u}
iibias   vdda     ibias {bench_current * 1u}

* ---------------------------------------------------------------------------
* Pixel, column line and ADC load
* ---------------------------------------------------------------------------

* The pixel has a supply of its own, so that supply rejection and supply
* current are those of the column alone.
xpix     px sel rst tx pd vpix 0 pixel
xline    px col 0 colline
cadc     out 0 1p
