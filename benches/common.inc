* Tuning pin settings

* TUNE high switches the third master unit into a line_bias, so the fast line runs at 30 uA and the slow line at 20 uA, exactly 3:2. The trim is one-sided at these end points.
.param tune_s=0 tune_f=1.6
