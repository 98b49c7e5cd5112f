deck - a test deck with two leaves
.include tests/cases/datasheet/level.spice
xbuf in out vbp vdda 0
+    buffer
xsink col isink vdda 0 sink m=1
.end
