from benches import esd

if __name__ == "__main__":
    esd.run("500v", bounds=("rfcard",), returns=("vss",))
