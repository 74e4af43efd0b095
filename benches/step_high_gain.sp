* bitshuntamp input step with OUT held at either rail, 20 times the mild overdrive, at gains 100 and 200
.include step.inc
.param deep=0 pins_g1=1
.end
