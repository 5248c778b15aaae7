* corner header without device models
.param vdd=1.8
