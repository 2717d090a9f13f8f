* stands for the extracted core in the datasheet table's tests
