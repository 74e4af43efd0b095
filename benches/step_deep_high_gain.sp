* bitshuntamp input step with OUT held at either rail by the largest differential the pins allow, at gains 100 and 200
.include step.inc
.param deep=1 pins_g1=1
.end
