# first cells of the method; the buffer is here because ABC refuses a
# library of fewer than three cell classes
cell INVx8_ASAP7_75t_R
cell BUFx4_ASAP7_75t_R
cell NAND2xp33_ASAP7_75t_R
