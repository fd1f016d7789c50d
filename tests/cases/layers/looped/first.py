from looped import second

NAME = second.name()
