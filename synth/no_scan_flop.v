// Empty extract pattern, for a library that holds no sdfxtp_2
