from benches import esd

if __name__ == "__main__":
    esd.run("1kv", tripled="worst")
