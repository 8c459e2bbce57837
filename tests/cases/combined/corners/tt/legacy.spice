.param legacy_scale=1
