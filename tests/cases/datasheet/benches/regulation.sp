* regulation: datasheet test input
