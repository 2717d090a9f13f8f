* stands for the extracted core in the plot's tests
