# LVS setup of the bank

source $::env(JOLK_NETGEN_SETUP)

# Ignore the extracted parasitic capacitors
ignore class c
