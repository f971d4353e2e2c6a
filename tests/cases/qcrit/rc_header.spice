* Rails for the thresholded RC fixture
.temp 27
.param vdd=1.2
.param vret=0.8
