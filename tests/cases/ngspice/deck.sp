* deck reaching three files through .lib and .include
.lib "models.lib" tt
.INCLUDE cell.sp
.inc 'cell.sp'
v1 in 0 1
xload in 0 load
.end
