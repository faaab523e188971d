* library with one section
.lib tt
.include sub/inner.sp
.endl tt
