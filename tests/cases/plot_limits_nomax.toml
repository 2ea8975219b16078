[[spec]]
name = "vtc_linearity"
figure = "vtc.inl_pct"
max = 1.0
unit = "%"

[[spec]]
name = "fullscale"
figure = "fullscale.fs_norm_mv"
min = 288
unit = "mVpp"
