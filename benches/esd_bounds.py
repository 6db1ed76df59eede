from benches import esd
from doors import cards

if __name__ == "__main__":
    esd.run("500v", bounds=cards.CARDS)
