* level - a test level with the OTA
xota inn inp out ibias vbp vdda 0 ota
