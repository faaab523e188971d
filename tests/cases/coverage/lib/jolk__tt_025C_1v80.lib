library ("jolk__tt_025C_1v80") {
}
