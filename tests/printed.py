from kunline.printed import NUMBER, read_printed
