.param cwire=0.3f
