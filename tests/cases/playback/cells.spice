* The cells of bench playback, as signoff writes them, for tests/test_playback.py
.include "macro.sp"
