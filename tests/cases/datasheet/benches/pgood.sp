* pgood: datasheet test input
