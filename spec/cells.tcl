# first cells of the method, each in R, L and SL; NAND2xp33 is here because
# ABC finds no two-input gate among the others, and the buffer because ABC
# refuses a library of fewer than three cell classes
foreach flavour {R L SL} {
    foreach function {INVx8 BUFx4 NAND2xp33 NAND3xp33 AOI222xp33 XOR2xp5 FAx1} {
        cell ${function}_ASAP7_75t_$flavour
    }
}
