* ============================================================================
* fixture.spice  -  biases, pixel, column line and ADC load
* ============================================================================

* ---------------------------------------------------------------------------
* Pixel supply, references and biases
* ---------------------------------------------------------------------------
vpix     vpix     0 {vdd}
vref     vref_src 0 0.45
rref     vref_src vref 1k
iisink   vdda     isink 1u
iibias   vdda     ibias 1u

* ---------------------------------------------------------------------------
* Pixel, column line and ADC load
* ---------------------------------------------------------------------------

* The pixel has a supply of its own, so that supply rejection and supply
* current are those of the column alone.
xpix     px sel rst tx pd vpix 0 pixel
xline    px col 0 colline
cadc     out 0 1p
