"""SKY130 thick-oxide layout primitives and the blocks built from them."""
