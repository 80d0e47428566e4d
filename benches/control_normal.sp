* truncation error checked on charges of a few wire loads, because the default chgtol of 1e-14 C lies
* far above every device and wire charge of these blocks and never limits the step
.option chgtol=3e-18
