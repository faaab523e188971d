* deck including a file that is not there
.include absent.sp
.end
