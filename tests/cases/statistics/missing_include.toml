include = ["no_such_file.toml"]
